* ------------------------------------------------------------------------------
* cp.spice    current-steering charge pump with 4-bit trim
* ------------------------------------------------------------------------------

.subckt cp VDD VSS UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 CP_EN IREF VCTL RATE

* ==============================================================================
* Bias
* ==============================================================================

* Every unit sink is an l=8 nfet under an LVT cascode whose gate is IREF. The
* threshold gap puts the unit drain near 0.14 V at every corner, and the
* reference stack sees the same drain voltage as the output stack. An output
* unit is 1.3 times the 20 um reference stack in width, so the pump's unit
* current is 1.3 times IREF at the reference's current density.
*
* RATE selects one of two reference stacks, 20/8 when low and 16/8 when high,
* so the unit current steps by exactly 20/16 = 1.25 and no output leg, switch
* node or trim weight changes with the mode. The step is not a 4 um fifth
* switched out of one stack, because a 4 um device at l=8 runs about 7 % below
* the wide devices' current density and would move the RATE-low unit current.

* reference stack for RATE low, L=8 for output resistance
Xref_main     REF_TAP REF_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 um for 20 um sets the unit drain near 0.14 V
Xref_casc     IREF IREF REF_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference stack for RATE high, four fifths of the width for 1.25 times the unit
Xstep_main    STEP_TAP STEP_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6.4 um for 16 um, the same cascode density
Xstep_casc    IREF IREF STEP_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* stack select, gate switches carry no current
Xref_pass     REF_GATE RATEB IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_off      REF_GATE RATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstep_pass    STEP_GATE RATE IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstep_off     STEP_GATE RATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two output units into the source reference
Xpref_sink    PREF_TAP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=8 nf=2 ad=7.54 as=15.08 pd=0.58 ps=53.16
Xpref_ncasc   PBIAS IREF PREF_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=20.8 l=1 nf=2 ad=3.016 as=6.032 pd=0.58 ps=21.96

* two source units, cascoded like the output
Xpref_main    PREF_TOP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=23.2 as=34.8 pd=1.16 ps=81.74
Xpref_pcasc   PBIAS VCASP PREF_TOP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16

* Source cascode gate, one cascode Vsg plus 0.3 V below VDD. IREF is a
* VDD/R copy, so the drop across the kit resistor tracks the resistor corner.
* The drop leaves each unit about 0.25 V, so the cascode can fall into triode
* near the top of VCTL while the unit stays saturated. With 0.15 V the unit
* was squeezed as soon as the cascode left saturation, which cost about 20 mV
* of compliance at ss.

* cascode density, one unit
Xcasp_diode   CASP_TOP CASP_TOP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 23 kohm, 0.3 V at one unit
Xcasp_res     CASP_TOP VCASP VSS sky130_fd_pr__res_high_po w=0.35 l=25.4
* one unit
Xcasp_sink    VCASP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
* 2 pF to VDD holds VCASP while the cascode drains jump
Xcasp_cap     VCASP VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ==============================================================================
* Sink legs, 12 fixed units and binary trim
* ==============================================================================

* Each leg has its own cascode so that the cascode density, and with it the
* unit drain voltage, does not change with TRIM. A unit is 26/8 under a 10.4/1
* cascode, the reference stack's density.

* 12 units
Xsink_fixed   NTAP_FIXED IREF VSS VSS sky130_fd_pr__nfet_01v8 w=312 l=8 nf=12 ad=45.24 as=52.78 pd=3.48 ps=56.06
Xncasc_fixed  DSINK IREF NTAP_FIXED VSS sky130_fd_pr__nfet_01v8_lvt w=124.8 l=1 nf=12 ad=18.1 as=21.11 pd=3.48 ps=24.86
* 8 units
Xsink_trim3   NTAP3 NGATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=208 l=8 nf=8 ad=30.16 as=37.7 pd=2.32 ps=54.9
Xncasc_trim3  DSINK IREF NTAP3 VSS sky130_fd_pr__nfet_01v8_lvt w=83.2 l=1 nf=8 ad=12.06 as=15.08 pd=2.32 ps=23.7
* 4 units
Xsink_trim2   NTAP2 NGATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=104 l=8 nf=4 ad=15.08 as=22.62 pd=1.16 ps=53.74
Xncasc_trim2  DSINK IREF NTAP2 VSS sky130_fd_pr__nfet_01v8_lvt w=41.6 l=1 nf=4 ad=6.032 as=9.048 pd=1.16 ps=22.54
* 2 units
Xsink_trim1   NTAP1 NGATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=8 nf=2 ad=7.54 as=15.08 pd=0.58 ps=53.16
Xncasc_trim1  DSINK IREF NTAP1 VSS sky130_fd_pr__nfet_01v8_lvt w=20.8 l=1 nf=2 ad=3.016 as=6.032 pd=0.58 ps=21.96
* 1 unit
Xsink_trim0   NTAP0 NGATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xncasc_trim0  DSINK IREF NTAP0 VSS sky130_fd_pr__nfet_01v8_lvt w=10.4 l=1 ad=3.016 as=3.016 pd=21.38 ps=21.38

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

* 12 units of 80/2. The width keeps the unit near weak inversion, where it
* holds its current within 5 % down to about 0.15 V at ss.
Xsource_fixed PTAP_FIXED PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=960 l=2 nf=24 ad=139.2 as=150.8 pd=6.96 ps=87.54
Xpcasc_fixed  DSOURCE VCASP PTAP_FIXED VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=3.48 ps=44.06
* 8 units
Xsource_trim3 PTAP3 PGATE3 VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=2 nf=16 ad=92.8 as=104.4 pd=4.64 ps=85.22
Xpcasc_trim3  DSOURCE VCASP PTAP3 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=2.32 ps=42.9
* 4 units
Xsource_trim2 PTAP2 PGATE2 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=2 nf=8 ad=46.4 as=58 pd=2.32 ps=82.9
Xpcasc_trim2  DSOURCE VCASP PTAP2 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74
* 2 units
Xsource_trim1 PTAP1 PGATE1 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=23.2 as=34.8 pd=1.16 ps=81.74
Xpcasc_trim1  DSOURCE VCASP PTAP1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16
* 1 unit
Xsource_trim0 PTAP0 PGATE0 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=0.58 ps=81.16
Xpcasc_trim0  DSOURCE VCASP PTAP0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

* LVT for gate drive at high VCTL. The width balances the sink's and the
* source's charge at the top of the lock span, where the sink switch has
* under 0.5 V of gate drive.
Xsink_out     VCTL SINK_ON DSINK VSS sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=10.15 as=11.6 pd=4.06 ps=14.64
Xsink_idle    IDLE SINK_OFF DSINK VSS sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=10.15 as=11.6 pd=4.06 ps=14.64

* LVT for gate drive at low VCTL, 0.35 is the LVT minimum length. Its 60 mV
* at 290 uA ends the source's compliance at 1.505 V at ss. At 60 um the
* compliance reaches 1.539 V, but the zero-charge lateness then differs by
* about 120 ps between the ends of the lock span at tt, against 76 ps here.
Xsource_out   VCTL SOURCE_ONB DSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
Xsource_idle  IDLE SOURCE_OFFB DSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32

* ==============================================================================
* Idle node buffer
* ==============================================================================

* a lone 200 ps pulse at 350 uA moves the idle node about 35 mV
Xidle_cap     IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* The tails hang on their own bias nodes. A tail that drops into triode during
* a one-sided pulse would otherwise pull charge out of IREF or PBIAS.

* tail bias, half a unit from the source reference
Xbuf_nsrc     BUF_NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xbuf_ndiode_b BUF_NBIAS BUF_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* nmos half, six units. The ceiling clamp's leakage near the top of the
* span loads IDLE, and a stronger buffer keeps IDLE within about 20 mV of VCTL.
Xbuf_ntail    BUF_NTAIL BUF_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=12 ad=4.35 as=5.075 pd=3.48 ps=9.06
Xbuf_nin      BUF_PMIR VCTL BUF_NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbuf_nfb      IDLE IDLE BUF_NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror at l=1 for less offset from the unequal drains
Xbuf_pdiode   BUF_PMIR BUF_PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
Xbuf_pload    IDLE BUF_PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

* tail bias, half a unit from IREF
Xbuf_psink    BUF_PBIAS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xbuf_pdiode_b BUF_PBIAS BUF_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos half, six units
Xbuf_ptail    BUF_PTAIL BUF_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
Xbuf_pin      BUF_NMIR VCTL BUF_PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xbuf_pfb      IDLE IDLE BUF_PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror at l=1 for less offset from the unequal drains
Xbuf_ndiode   BUF_NMIR BUF_NMIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xbuf_nload    IDLE BUF_NMIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ==============================================================================
* Idle node clamps
* ==============================================================================

* The buffer cannot carry Icp, so a long one-sided pulse drives IDLE toward a
* rail. Each clamp stops it where the idle leg still carries its current,
* because a collapsed leg pulls charge out of IREF, PBIAS and VCASP and those
* recover over microseconds. Each replica sits on its resistor so that its
* body bias matches that of its clamp. The idle node then stops near 0.35 V
* and near VDD-0.2 V.
*
* The ceiling sits closer to VDD than the floor to VSS. An LVT clamp set for
* VDD-0.35 V leaks 10 to 30 uA at the top of the lock span (0.75 VDD) when
* hot, which pulled IDLE up to 130 mV below VCTL there. At VDD-0.2 V the
* source's idle leg still holds 97 % of its current at 1.25 times Icp at ss,
* 1.71 V, -40 C.

* floor
Xfloor_src    FLOOR_GATE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xfloor_rep    FLOOR_GATE FLOOR_GATE FLOOR_MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 43 kohm, 0.28 V at half a unit
Xfloor_res    FLOOR_MID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
* 54 replicas, takes Icp at TRIM=15
Xfloor_clamp  VDD FLOOR_GATE IDLE VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=6 ad=7.83 as=10.44 pd=1.74 ps=21.74

* ceiling
* 15 kohm, 0.1 V at half a unit
Xceil_res     VDD CEIL_MID VSS sky130_fd_pr__res_high_po w=0.35 l=16
* 8 um, nearer weak inversion for a sharper turn-off below the ceiling
Xceil_rep     CEIL_GATE CEIL_GATE CEIL_MID VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xceil_sink    CEIL_GATE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 54 replicas, takes Icp at TRIM=15
Xceil_clamp   VSS CEIL_GATE IDLE VDD sky130_fd_pr__pfet_01v8_lvt w=432 l=0.5 nf=24 ad=62.64 as=67.86 pd=6.96 ps=43.54

* ==============================================================================
* Switch drivers
* ==============================================================================

* The NOR rise through its series pfets is the slow edge, so the source path
* is sized up and the sink path slowed until both output switches turn on
* within about 20 ps at tt. Each idle switch turns off after its output
* switch turns on, so the steered current always has a path.
*
* The drivers were sized for 30 um switches and are kept for the 75 um sink
* switches, whose slower edges balance the sink's and the source's charge at
* the top of the lock span.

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
* Trim and mode inverters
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

* mode select, static, minimum
Xrinv_n       RATEB RATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrinv_p       RATEB RATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cp
