* ------------------------------------------------------------------------------
* blocks.spice    behavioural stand-ins used while closing the loop
* ------------------------------------------------------------------------------
* Same names and ports as the transistor blocks. Used only to bring up the
* loop bench; never part of the IP and never listed in sign-off.

.model to_logic adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model to_rail dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.model by_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=10e-12 fall_delay=10e-12)
.model both d_and(rise_delay=150e-12 fall_delay=20e-12)
.model high d_pullup
.model low d_pulldown

.subckt bias VDD VSS PD IB_VCO IB_DIV IREF_CP
Rvco IB_VCO VSS 1meg
Rdiv IB_DIV VSS 1meg
Rcp IREF_CP VSS 1meg
.ends bias

.subckt pfd VDD VSS REF FB UP UPB DN DNB
Aref [REF FB] [ref_d fb_d] to_logic
Aone one high
Aup one ref_d lowset reset up_d upb_d flop
Adn one fb_d lowset reset dn_d dnb_d flop
Azero lowset low
Areset [up_d dn_d] reset both
Aout [up_d upb_d dn_d dnb_d] [UP UPB DN DNB] to_rail
.ends pfd

.subckt cp VDD VSS UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 CP_EN IREF VCTL RATE
Bpump VCTL VSS I = 10e-6 * (1 + 0.25*(V(RATE)>0.9)) * (12 + 8*(V(TRIM3)>0.9) + 4*(V(TRIM2)>0.9)
+ + 2*(V(TRIM1)>0.9) + (V(TRIM0)>0.9)) * (V(CP_EN)/1.8) * (V(UP) - V(DN)) / 1.8
.ends cp

.subckt lpf VDD VSS VCTL PRESET_EN PRESET_SEL
Rzero VCTL c1 27k
C1 c1 VSS 8p
C2 VCTL VSS 0.53p
.ends lpf

.subckt vco VDD VSS CT OUTP OUTN VCTL BAND3 BAND2 BAND1 BAND0 IB
* 40 MHz a band code, 120 MHz/V falling, 4.000 GHz at band 8 and 0.885 V
Bcontrol control VSS V = V(VCTL) - (8*(V(BAND3)>0.9) + 4*(V(BAND2)>0.9) + 2*(V(BAND1)>0.9)
+ + (V(BAND0)>0.9) - 8) / 3
Aosc control clock oscillator
.model oscillator d_osc(cntl_array=[-5 5] freq_array=[4.7062e9 3.5062e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Ainv clock clockb invert
Atank [clock clockb] [OUTP OUTN] to_rail
.ends vco

.subckt quaddiv VDD VSS CKP CKN I IB Q QB D2P D2N IB_DIV
Ain [CKP] [clock] to_logic
Afirst clock half by_two
Ahalfb half halfb invert
Asecond half quarter by_two
Aquarterb quarter quarterb invert
Aout [half halfb half halfb quarter quarterb] [I IB Q QB D2P D2N] to_rail
.ends quaddiv

.subckt cml2cmos VDD VSS INP INN OUT
Ain [INP] [data] to_logic
Aout [data] [OUT] to_rail
.ends cml2cmos

.subckt spinebuf VDD VSS IN OUT
Ain [IN] [data] to_logic
Aout [data] [OUT] to_rail
.ends spinebuf

.subckt tspc_div2 VDD VSS CK OUT OUTB
Ain [CK] [clock] to_logic
Adiv clock half by_two
Ainv half halfb invert
Aout [half halfb] [OUT OUTB] to_rail
.ends tspc_div2
