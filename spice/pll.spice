* ------------------------------------------------------------------------------
* pll.spice    yerquadpll top level with estimated wire loads
* ------------------------------------------------------------------------------
* Wire loads are estimates of routing capacitance to VSS, placed until the
* blocks are drawn; they are parasitics, not designed capacitors. The divider
* is drawn, and its phase and D2 wires come with its extraction. The
* converters sit at its output edge.

.subckt pll VDD VSS PD REF BAND3 BAND2 BAND1 BAND0 TRIM3 TRIM2 TRIM1 TRIM0
+ CP_EN PRESET_EN PRESET_SEL SPINE_I SPINE_IB SPINE_Q SPINE_QB REF62 FB62 RATE

* ==============================================================================
* Bias
* ==============================================================================

Xbias VDD VSS PD ib_vco ib_div iref_cp bias

* ==============================================================================
* Phase detector, pump and filter
* ==============================================================================

Xpfd VDD VSS REF fb up upb dn dnb pfd
Xcp VDD VSS up upb dn dnb TRIM3 TRIM2 TRIM1 TRIM0 CP_EN iref_cp vctl RATE cp
Xlpf VDD VSS vctl PRESET_EN PRESET_SEL lpf

* ==============================================================================
* Oscillator
* ==============================================================================

Xvco VDD VSS ct outp outn vctl BAND3 BAND2 BAND1 BAND0 ib_vco vco
Xcoil outp outn ct VSS coil

* ==============================================================================
* Phase generator and spine drivers
* ==============================================================================

Xdiv VDD VSS outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv

Xc2c_i  VDD VSS ph_i  ph_ib cmos_i  cml2cmos
Xc2c_ib VDD VSS ph_ib ph_i  cmos_ib cml2cmos
Xc2c_q  VDD VSS ph_q  ph_qb cmos_q  cml2cmos
Xc2c_qb VDD VSS ph_qb ph_q  cmos_qb cml2cmos
Xc2c_d2 VDD VSS d2p   d2n   d2      cml2cmos

Xspine_i  VDD VSS cmos_i  SPINE_I  spinebuf
Xspine_ib VDD VSS cmos_ib SPINE_IB spinebuf
Xspine_q  VDD VSS cmos_q  SPINE_Q  spinebuf
Xspine_qb VDD VSS cmos_qb SPINE_QB spinebuf

* ==============================================================================
* Feedback divider and REF/2, FB/2 copies
* ==============================================================================

* RATE high divides D2 by 10 for the 100 MHz reference, low by 8
Xfb45 VDD VSS d2    RATE div45 tspc_div45
Xfb2  VDD VSS div45 fb   fbb   tspc_div2

Xref62 VDD VSS REF REF62 ref62b tspc_div2
* FB62 toggles on the falling FB edge, half a reference period from REF62's
* edge in lock, so the logic never samples the feedback count as it changes.
Xfb62 VDD VSS fbb FB62 fb62b tspc_div2

* ==============================================================================
* Wire loads
* ==============================================================================

Cw_outp  outp  VSS 12f
Cw_outn  outn  VSS 12f
Cw_vctl  vctl  VSS 15f
Cw_up    up    VSS 4f
Cw_upb   upb   VSS 4f
Cw_dn    dn    VSS 4f
Cw_dnb   dnb   VSS 4f
Cw_ci    cmos_i  VSS 5f
Cw_cib   cmos_ib VSS 5f
Cw_cq    cmos_q  VSS 5f
Cw_cqb   cmos_qb VSS 5f
Cw_d2    d2    VSS 5f
Cw_div45 div45 VSS 3f
Cw_rate  RATE  VSS 5f
Cw_fb    fb    VSS 8f
Cw_fbb   fbb   VSS 3f
Cw_ref   REF   VSS 8f

.ends pll
