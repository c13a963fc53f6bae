* ------------------------------------------------------------------------------
* cp.spice    current-steering charge pump with 4-bit trim
* ------------------------------------------------------------------------------

.subckt cp VDD VSS UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 CP_EN IREF VCTL

* ==============================================================================
* Bias
* ==============================================================================

* Every unit sink is an l=8 nfet under an LVT cascode whose gate is IREF. The
* threshold gap puts the unit drain near 0.14 V at every corner, and the
* reference stack sees the same drain voltage as the output stack.

* unit sink, L=8 for output resistance
Xref_main     REF_TAP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 um per unit sets the unit drain near 0.14 V
Xref_casc     IREF IREF REF_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* two units into the source reference
Xpref_sink    PREF_TAP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16
Xpref_ncasc   PBIAS IREF PREF_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* two source units, cascoded like the output
Xpref_main    PREF_TOP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=0.58 ps=81.16
Xpref_pcasc   PBIAS VCASP PREF_TOP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16

* Source cascode gate, one cascode Vsg plus 0.15 V below VDD. IREF is a
* VDD/R copy, so the drop across the kit resistor tracks the resistor corner.

* cascode density, one unit
Xcasp_diode   CASP_TOP CASP_TOP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 15 kohm, 0.15 V at one unit
Xcasp_res     CASP_TOP VCASP VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
Xcasp_sink    VCASP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 pF to VDD holds VCASP while the cascode drains jump
Xcasp_cap     VCASP VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ==============================================================================
* Sink legs, 12 fixed units and binary trim
* ==============================================================================

* Each leg has its own cascode so that the cascode density, and with it the
* unit drain voltage, does not change with TRIM.

* 12 units
Xsink_fixed   NTAP_FIXED IREF VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=8 nf=12 ad=34.8 as=40.6 pd=3.48 ps=44.06
Xncasc_fixed  DSINK IREF NTAP_FIXED VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=3.48 ps=20.06
* 8 units
Xsink_trim3   NTAP3 NGATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=8 ad=23.2 as=29 pd=2.32 ps=42.9
Xncasc_trim3  DSINK IREF NTAP3 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
* 4 units
Xsink_trim2   NTAP2 NGATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74
Xncasc_trim2  DSINK IREF NTAP2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* 2 units
Xsink_trim1   NTAP1 NGATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16
Xncasc_trim1  DSINK IREF NTAP1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* 1 unit
Xsink_trim0   NTAP0 NGATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xncasc_trim0  DSINK IREF NTAP0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate switches carry no current
Xnpass3       NGATE3 TRIM3 IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnoff3        NGATE3 TRIM3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnpass2       NGATE2 TRIM2 IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnoff2        NGATE2 TRIM2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnpass1       NGATE1 TRIM1 IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnoff1        NGATE1 TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnpass0       NGATE0 TRIM0 IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnoff0        NGATE0 TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Source legs, 12 fixed units and binary trim
* ==============================================================================

* Each leg has its own cascode so that the cascode density, and with it the
* unit drain voltage, does not change with TRIM.

* 12 units of 40/2, weak inversion for low headroom
Xsource_fixed PTAP_FIXED PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 nf=12 ad=69.6 as=81.2 pd=3.48 ps=84.06
Xpcasc_fixed  DSOURCE VCASP PTAP_FIXED VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
* 8 units
Xsource_trim3 PTAP3 PGATE3 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=2 nf=8 ad=46.4 as=58 pd=2.32 ps=82.9
Xpcasc_trim3  DSOURCE VCASP PTAP3 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
* 4 units
Xsource_trim2 PTAP2 PGATE2 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=23.2 as=34.8 pd=1.16 ps=81.74
Xpcasc_trim2  DSOURCE VCASP PTAP2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
* 2 units
Xsource_trim1 PTAP1 PGATE1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=0.58 ps=81.16
Xpcasc_trim1  DSOURCE VCASP PTAP1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* 1 unit
Xsource_trim0 PTAP0 PGATE0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xpcasc_trim0  DSOURCE VCASP PTAP0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PBIAS sits near 0.5 V, so the pass devices are nfets
Xppass3       PGATE3 TRIM3 PBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoff3        PGATE3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xppass2       PGATE2 TRIM2 PBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoff2        PGATE2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xppass1       PGATE1 TRIM1 PBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoff1        PGATE1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xppass0       PGATE0 TRIM0 PBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoff0        PGATE0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Steering switches
* ==============================================================================

* 50 mV at 270 uA (ss), LVT for gate drive at high VCTL
Xsink_out     VCTL SINK_ON DSINK VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
Xsink_idle    IDLE SINK_OFF DSINK VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32

* 120 mV at 270 uA (ss), LVT for gate drive at low VCTL
* 0.35 is the LVT minimum length
Xsource_out   VCTL SOURCE_ONB DSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
Xsource_idle  IDLE SOURCE_OFFB DSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32

* ==============================================================================
* Idle node buffer
* ==============================================================================

* a lone 200 ps pulse at 270 uA moves the idle node about 40 mV
Xidle_cap     IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* The tails hang on their own bias nodes. A tail that drops into triode during
* a one-sided pulse would otherwise pull charge out of IREF or PBIAS.

* tail bias, half a unit from the source reference
Xbuf_nsrc     BUF_NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbuf_ndiode_b BUF_NBIAS BUF_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* nmos half, 30 uA tail
Xbuf_ntail    BUF_NTAIL BUF_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=6 ad=2.175 as=2.538 pd=1.74 ps=6.74
Xbuf_nin      BUF_PMIR VCTL BUF_NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_nfb      IDLE IDLE BUF_NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_pdiode   BUF_PMIR BUF_PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_pload    IDLE BUF_PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail bias, half a unit from IREF
Xbuf_psink    BUF_PBIAS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbuf_pdiode_b BUF_PBIAS BUF_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos half, 30 uA tail
Xbuf_ptail    BUF_PTAIL BUF_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.075 pd=1.74 ps=13.74
Xbuf_pin      BUF_NMIR VCTL BUF_PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_pfb      IDLE IDLE BUF_PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_ndiode   BUF_NMIR BUF_NMIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_nload    IDLE BUF_NMIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Idle node clamps
* ==============================================================================

* The buffer cannot carry Icp, so a long one-sided pulse drives IDLE toward a
* rail. Each clamp stops it where the idle leg is still saturated, because a
* collapsed leg pulls charge out of IREF, PBIAS and VCASP and those recover
* over microseconds. Each replica sits on its resistor so that its body bias
* matches that of its clamp. The idle node then stops near 0.35 V and near
* VDD-0.35 V.

* floor
Xfloor_src    FLOOR_GATE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfloor_rep    FLOOR_GATE FLOOR_GATE FLOOR_MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 56 kohm, 0.28 V at half a unit
Xfloor_res    FLOOR_MID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=62
* 54 replicas, takes Icp at TRIM=15
Xfloor_clamp  VDD FLOOR_GATE IDLE VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=6 ad=7.83 as=10.44 pd=1.74 ps=21.74

* ceiling
* 56 kohm, 0.28 V at half a unit
Xceil_res     VDD CEIL_MID VSS sky130_fd_pr__res_high_po w=0.35 l=62
Xceil_rep     CEIL_GATE CEIL_GATE CEIL_MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xceil_sink    CEIL_GATE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 54 replicas, takes Icp at TRIM=15
Xceil_clamp   VSS CEIL_GATE IDLE VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 nf=6 ad=15.66 as=20.88 pd=1.74 ps=40.74

* ==============================================================================
* Switch drivers
* ==============================================================================

* The NOR rise through its series pfets is the slow edge, so the source path
* is sized up and the sink path slowed until both output switches turn on
* within about 20 ps at tt. Each idle switch turns off after its output
* switch turns on, so the steered current always has a path.

* enable
Xen_n         ENB CP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_p         ENB CP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND(UP, CP_EN), series nfets 2 um
Xupn_p1       UP_NAND UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupn_p2       UP_NAND CP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupn_n1       UP_NAND UP UPN_MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupn_n2       UPN_MID CP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR(UPB, ENB), series pfets 4 um
Xupbn_p1      UPBN_MID UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupbn_p2      UPB_NOR ENB UPBN_MID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupbn_n1      UPB_NOR UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupbn_n2      UPB_NOR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND(DN, CP_EN); the 1.2 um series nfets delay the source idle switch's
* turn-off until the output switch is on
Xdnn_p1       DN_NAND DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnn_p2       DN_NAND CP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnn_n1       DN_NAND DN DNN_MID VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdnn_n2       DNN_MID CP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* NOR(DNB, ENB); 10 um series pfets bring the source turn-on up to the sink's,
* 2 um nfets end its pulse with the sink's
Xdnbn_p1      DNBN_MID DNB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdnbn_p2      DNB_NOR ENB DNBN_MID VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdnbn_n1      DNB_NOR DNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnbn_n2      DNB_NOR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink switch gates, about 60 fF each
Xsink_on_n    SINK_ON UP_NAND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 um, a slower rise that waits for the source switch
Xsink_on_p    SINK_ON UP_NAND VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink_off_n   SINK_OFF UPB_NOR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_off_p   SINK_OFF UPB_NOR VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source switch gates, about 110 fF each
* 8 um, a faster fall that meets the sink switch
Xsrc_on_n     SOURCE_ONB DNB_NOR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 18 um, ends the source pulse with the sink pulse at the top of the span
Xsrc_on_p     SOURCE_ONB DNB_NOR VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xsrc_off_n    SOURCE_OFFB DN_NAND VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsrc_off_p    SOURCE_OFFB DN_NAND VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ==============================================================================
* Trim inverters
* ==============================================================================

* static, minimum
Xtinv3_n      TRIM3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinv3_p      TRIM3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtinv2_n      TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinv2_p      TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtinv1_n      TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinv1_p      TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtinv0_n      TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinv0_p      TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cp
