* ------------------------------------------------------------------------------
* quaddiv.spice    clock buffer and 1:4 dynamic-load latch divider
* ------------------------------------------------------------------------------

.subckt quaddiv VDD VSS CKP CKN I IB Q QB D2P D2N IB_DIV

* ==============================================================================
* Bias
* ==============================================================================

* 50 uA in, unit device of every mirror
Xdiode IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS mirror, 50 uA
Xpref pmirror IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide so that the copies stay saturated up to 1.55 V
Xpdiode pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=5.22 as=5.22 pd=36.9 ps=36.9
Xpgate gatebias pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=5.22 as=5.22 pd=36.9 ps=36.9
Xpsw1 switchbias1 pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=5.22 as=5.22 pd=36.9 ps=36.9
Xpsw2 switchbias2 pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=5.22 as=5.22 pd=36.9 ps=36.9

* buffer gate bias, 1/10 replica of one buffer half
Xgaterep gatebias gatebias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 pF
Xgatecap gatebias VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Each switch gate sits one replica V_GS above an I*R drop of res_high_po.
* I is VDD/R, so the drop is a fixed fraction of VDD like the clock levels,
* and the replica tracks the switch threshold (1.54 V and 1.18 V at tt).
* switch replica at 50 uA
Xsw1rep switchbias1 switchbias1 swref1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16.6 kOhm, 0.83 V
Xsw1res swref1 VSS VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=35.1
* 1 pF against switch gate kickback
Xsw1cap switchbias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* switch replica at 50 uA
Xsw2rep switchbias2 switchbias2 swref2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10.9 kOhm, 0.54 V. The drawn second stage carries 8 to 9 fF of wire on
* each latch node, and with 0.42 V an earlier drawing fell short of 4.6 GHz.
Xsw2res swref2 VSS VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=22
* 0.5 pF
Xsw2cap switchbias2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ==============================================================================
* Clock input coupling
* ==============================================================================

* 400 fF against the buffer's Miller-multiplied gate
Xcoupp CKP gatep sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xcoupn CKN gaten sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 20 kOhm, corner 20 MHz
Xbiasp gatep gatebias VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=42.9
Xbiasn gaten gatebias VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=42.9

* ==============================================================================
* Clock buffer
* ==============================================================================

* Common-source halves without a tail source, each a 10x mirror copy of the
* gate replica (0.5 mA at rest). The latch switch needs the clock low level
* near 0.15 V, and a tail source would hold it above 0.45 V.
Xbufp clockm gatep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
Xbufn clocks gaten VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9

* 1.16 kOhm shared, sets the clock high level (0.74 V at tt)
Xloadcm VDD clocktop VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=8.91
* 1.26 kOhm per side
Xloadm clocktop clockm VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=9.77
Xloads clocktop clocks VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=9.77

* ==============================================================================
* First divide-by-2, 4 GHz clock
* ==============================================================================

* Single-clock dynamic-load latch with a common-gate clock switch, after the
* thesis on an ultra-high-speed CMOS 1:4 frequency divider and 1:4
* demultiplexer (Southeast University), section 2.2.4. Clock levels follow its
* equations 2-14 to 2-17: low enough to open the switch, high enough to shut
* it, since a switch left on when the clock rises pumps the low output up.

* Master samples while clockm is low, output I/IB
* common-gate switch, about 1 mA while sampling
Xm1sw m1tail switchbias1 clockm VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9
* sampling pair, wide to outpull the loads
Xm1sp IB QB m1tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
Xm1sn I Q m1tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* Hold pair, small so that sampling overrides it. It also shapes what the
* stage does once the clock stops, which no size bounds over the corners. The
* stage settles at tt, ss and ff but free-runs at ss, 1.71 V and -40 C (rate
* of a 6.3 to 6.8 GHz input), and which it does also depends on how the clock
* died. A dead oscillator is found by its count change between presets, not
* by this rate.
Xm1hp I IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xm1hn IB I VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* dynamic loads, 6 um to charge 23 fF of phase load in 60 ps. LVT, at the
* kit's shortest LVT length, so that they track the LVT pull-downs at ss and
* -40 C, where regular-Vt loads let the stage hold a common-mode state.
Xm1lp I clockm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87
Xm1ln IB clockm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87

* Slave samples while clocks is low, output Q/QB
* same sizes as the master
Xs1sw s1tail switchbias1 clocks VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9
Xs1sp QB I s1tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
Xs1sn Q IB s1tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
Xs1hp Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs1hn QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs1lp Q clocks VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87
Xs1ln QB clocks VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87

* ==============================================================================
* Source-follower interstage
* ==============================================================================

* Followers as in section 2.5.1 of the same thesis: their low output level
* suits the switch sources and PMOS gates of the second stage. Q and QB get
* dummy followers so that the four phases see equal loads.
* follower, wide for a small level shift at 300 uA
Xfollowi clock2m I VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfollowib clock2s IB VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfollowq dummyq Q VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfollowqb dummyqb QB VDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 6x mirror sinks, 300 uA
Xsinki clock2m IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
Xsinkib clock2s IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
Xsinkq dummyq IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
Xsinkqb dummyqb IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4

* ==============================================================================
* Second divide-by-2, 2 GHz clock
* ==============================================================================

* Master samples while clock2m is low, output D2P/D2N
* common-gate switch, a third of the first stage at half the rate
Xm2sw m2tail switchbias2 clock2m VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sampling pair
Xm2sp D2N slave2n m2tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm2sn D2P slave2p m2tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold pair at the minimum width
Xm2hp D2P D2N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xm2hn D2N D2P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dynamic loads, weak so that the sampling path outpulls them
Xm2lp D2P clock2m VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xm2ln D2N clock2m VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Slave samples while clock2s is low
* same sizes as the master
Xs2sw s2tail switchbias2 clock2s VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xs2sp slave2n D2P s2tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2sn slave2p D2N s2tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2hp slave2p slave2n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs2hn slave2n slave2p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs2lp slave2p clock2s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs2ln slave2n clock2s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends quaddiv
