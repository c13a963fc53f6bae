tspc_div2 testbench: feedback divider in both modes, REF/2 and FB/2 copies, start states, ceiling
* ------------------------------------------------------------------------------
* tspc_div2_tb.spice    feedback divider chain, copies and start-up test
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/tspc_div2.spice
.include ../spice/tspc_div45.spice

* ==============================================================================
* Supplies
* ==============================================================================

Vchain  vdd_chain  0 {vdd}
Vcopy   vdd_copy   0 {vdd}
Vtest   vdd_test   0 {vdd}
Vdrive  vdd_drive  0 {vdd}
Vrate   rate       0 0

* ==============================================================================
* Clock sources
* ==============================================================================

* 1 GHz into an inverter standing for the converter output stage
Vclock  clock_source  0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
Rclock  clock_source  clock_in  50
Xn_clock ck1g clock_in 0         0         sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_clock ck1g clock_in vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* REF from outside, 125 MHz through 50 ohm with 100 ps edges
Vref    ref_source  0 pulse(0 {vdd} 0.5n 100p 100p 3.9n 8n)
Rref    ref_source  ref  50

* ==============================================================================
* Feedback divider and REF/2, FB/2 copies
* ==============================================================================

Xdiv45 vdd_chain 0 ck1g  rate div45 tspc_div45
Xdiv2  vdd_chain 0 div45 fb   fbb   tspc_div2

Xref62 vdd_copy  0 ref  ref62 ref62b tspc_div2
Xfb62  vdd_copy  0 fbb  fb62  fb62b  tspc_div2

* wire estimates of the top level, PFD FB input as 5 fF
Cdiv45  div45  0 3f
Cfb     fb     0 8f
Cfb_pfd fb     0 5f
Cfbb    fbb    0 3f
Cref    ref    0 8f
Cref_pfd ref   0 5f
Cref62  ref62  0 5f
Cfb62   fb62   0 5f

* ==============================================================================
* Start states at 1.15 GHz
* ==============================================================================

* Both clocks begin with a full low phase or a full high phase, so each stage
* below starts from its forced node voltages with CK low or with CK high.
Vstart_low   start_low_source   0 pulse({vdd} 0 1 30p 30p 405p 870p)
Vstart_high  start_high_source  0 pulse(0 {vdd} 1 30p 30p 405p 870p)
Rstart_low   start_low_source   start_low_in   50
Rstart_high  start_high_source  start_high_in  50
Xn_start_low  cklow  start_low_in  0        0        sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xp_start_low  cklow  start_low_in  vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xn_start_high ckhigh start_high_in 0        0        sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xp_start_high ckhigh start_high_in vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* OUT is the only free node while CK is low, and a low charge node can still
* lift it before the precharge. With CK high the latch and charge nodes hold
* and OUT follows them.
Xstart0 vdd_test 0 cklow  start0 start0b tspc_div2
Xstart1 vdd_test 0 cklow  start1 start1b tspc_div2
Xstart2 vdd_test 0 cklow  start2 start2b tspc_div2
Xstart3 vdd_test 0 ckhigh start3 start3b tspc_div2
Xstart4 vdd_test 0 ckhigh start4 start4b tspc_div2
Xstart5 vdd_test 0 ckhigh start5 start5b tspc_div2
Xstart6 vdd_test 0 ckhigh start6 start6b tspc_div2
Xstart7 vdd_test 0 ckhigh start7 start7b tspc_div2

Cstart0 start0 0 5f
Cstart1 start1 0 5f
Cstart2 start2 0 5f
Cstart3 start3 0 5f
Cstart4 start4 0 5f
Cstart5 start5 0 5f
Cstart6 start6 0 5f
Cstart7 start7 0 5f

.ic v(xstart0.latch)=0       v(xstart0.charge)=0       v(start0)=0
.ic v(xstart1.latch)={vdd}   v(xstart1.charge)=0       v(start1)={vdd}
.ic v(xstart2.latch)={vdd/2} v(xstart2.charge)={vdd/2} v(start2)={vdd/2}
.ic v(xstart3.latch)=0       v(xstart3.charge)=0       v(start3)=0
.ic v(xstart4.latch)=0       v(xstart4.charge)={vdd}   v(start4)={vdd}
.ic v(xstart5.latch)={vdd}   v(xstart5.charge)=0       v(start5)=0
.ic v(xstart6.latch)={vdd}   v(xstart6.charge)={vdd}   v(start6)={vdd}
.ic v(xstart7.latch)={vdd/2} v(xstart7.charge)={vdd/2} v(start7)={vdd/2}

.control
set num_threads=1
option noinit
op
let supply = v(vdd_chain)
setplot const
let supply = op1.supply
let threshold = supply/2
let level_high = 0.8*supply
let level_low = 0.2*supply

* ==============================================================================
* Nominal runs, 1 GHz in, RATE low then high
* ==============================================================================

tran 5p 56n 0 5p
foreach node fb div45 fb62 ref62
  let $node{}_rise1 = 0
  let $node{}_fall1 = 0
  let $node{}_rise2 = 1
end
meas tran fb_rise1    when v(fb)=$&threshold rise=2
meas tran fb_fall1    when v(fb)=$&threshold fall=1 td=$&fb_rise1
meas tran fb_rise2    when v(fb)=$&threshold rise=3
meas tran div45_rise1 when v(div45)=$&threshold rise=5
meas tran div45_fall1 when v(div45)=$&threshold fall=1 td=$&div45_rise1
meas tran div45_rise2 when v(div45)=$&threshold rise=6
meas tran fb62_rise1  when v(fb62)=$&threshold rise=1
meas tran fb62_fall1  when v(fb62)=$&threshold fall=1 td=$&fb62_rise1
meas tran fb62_rise2  when v(fb62)=$&threshold rise=2
meas tran ref62_rise1 when v(ref62)=$&threshold rise=1
meas tran ref62_fall1 when v(ref62)=$&threshold fall=1 td=$&ref62_rise1
meas tran ref62_rise2 when v(ref62)=$&threshold rise=2
let f_fb_mhz       = 1e-6/(fb_rise2 - fb_rise1)
let f_fb62_mhz     = 1e-6/(fb62_rise2 - fb62_rise1)
let f_ref62_mhz    = 1e-6/(ref62_rise2 - ref62_rise1)
let duty_div45_pct = 100*(div45_fall1 - div45_rise1)/(div45_rise2 - div45_rise1)
let duty_fb_pct    = 100*(fb_fall1 - fb_rise1)/(fb_rise2 - fb_rise1)
let duty_fb62_pct  = 100*(fb62_fall1 - fb62_rise1)/(fb62_rise2 - fb62_rise1)
let duty_ref62_pct = 100*(ref62_fall1 - ref62_rise1)/(ref62_rise2 - ref62_rise1)

* 24 to 56 ns holds a whole number of cycles of every clock
meas tran i_chain avg i(vchain) from=24n to=56n
meas tran i_copy  avg i(vcopy)  from=24n to=56n
let p_chain_uw  = -i_chain*supply*1e6
let p_copies_uw = -i_copy*supply*1e6
let p_total_uw  = p_chain_uw + p_copies_uw
print f_fb_mhz f_fb62_mhz f_ref62_mhz
print duty_div45_pct duty_fb_pct duty_fb62_pct duty_ref62_pct
print p_chain_uw p_copies_uw p_total_uw
setplot const
destroy all

* 20 to 60 ns holds four FB periods of 10 ns
alter vrate dc=$&supply
tran 5p 60n 0 5p
let fb_rise1 = 0
let fb_fall1 = 0
let fb_rise2 = 1
meas tran fb_rise1 when v(fb)=$&threshold rise=2
meas tran fb_fall1 when v(fb)=$&threshold fall=1 td=$&fb_rise1
meas tran fb_rise2 when v(fb)=$&threshold rise=3
meas tran i_chain avg i(vchain) from=20n to=60n
let f_fb_rate_high_mhz    = 1e-6/(fb_rise2 - fb_rise1)
let duty_fb_rate_high_pct = 100*(fb_fall1 - fb_rise1)/(fb_rise2 - fb_rise1)
let p_chain_rate_high_uw  = -i_chain*supply*1e6
print f_fb_rate_high_mhz duty_fb_rate_high_pct p_chain_rate_high_uw
setplot const
destroy all
alter vrate dc=0

* ==============================================================================
* Start states, at 1.15 GHz and at twice that
* ==============================================================================

* OUT is sampled 0.1 ns before each of the first ten rising CK edges, where CK
* must be low. From the second sample on OUT must be a logic level that changes
* every time. The first sample counts too where the start left a logic level.
foreach start_mhz 1150 2300
  let period = 1e-6/$start_mhz
  let width = period/2 - 30p
  let stop = 11*period
  let step = period/200
  alter @vstart_low[pulse]  = [ $&supply 0 0.3n 30p 30p $&width $&period ]
  alter @vstart_high[pulse] = [ 0 $&supply 0.3n 30p 30p $&width $&period ]
  tran $&step $&stop 0 $&step
  linearize
  let start_failures = 0
  foreach index 0 1 2 3 4 5 6 7
    let first_sample = 0.2n
    let clock = v(cklow)
    if $index > 2
      let first_sample = 0.2n + period/2
      let clock = v(ckhigh)
    end
    let previous = -1
    let failed = 0
    let k = 0
    while k < 10
      let sample_index = floor((first_sample + k*period)/step + 0.5)
      let level = v(start$index)[sample_index]
      if clock[sample_index] > level_low
        let failed = 1
      end
      let state = -1
      if level > level_high
        let state = 1
      end
      if level < level_low
        let state = 0
      end
      if k > 0
        if state < 0
          let failed = 1
        end
        if state = previous
          let failed = 1
        end
      end
      let previous = state
      let k = k + 1
    end
    if failed > 0
      echo "start state $index failed at $start_mhz MHz"
    end
    let start_failures = start_failures + failed
  end
  echo start_failures_$start_mhz{}mhz = $&start_failures
  setplot const
  destroy all
end

* the start-state stages idle from here on
alter @vstart_low[pulse]  = [ 0 0 1 30p 30p 1n 2n ]
alter @vstart_high[pulse] = [ 0 0 1 30p 30p 1n 2n ]

* ==============================================================================
* Ceiling
* ==============================================================================

* Input frequency rises in 0.5 GHz steps and stops at the first failure, with
* RATE low. A pass needs div45 at exactly a quarter of the input with 20 to 80 %
* swing and fb at an eighth.
set f_max_ghz = 0
foreach f_ghz 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0
  let frequency = $f_ghz*1e9
  let period = 1/frequency
  let edge = period/10
  let width = period/2 - edge
  let stop = 48*period
  let step = period/50
  let settle = 16*period
  alter @vclock[pulse] = [ 0 $&supply 0.2n $&edge $&edge $&width $&period ]
  tran $&step $&stop 0 $&step
  let div45_start = 0
  let div45_end = 0
  let fb_start = 0
  let fb_end = 0
  meas tran div45_start when v(div45)=$&threshold rise=5
  meas tran div45_end   when v(div45)=$&threshold rise=11
  meas tran fb_start    when v(fb)=$&threshold rise=2
  meas tran fb_end      when v(fb)=$&threshold rise=5
  meas tran div45_max max v(div45) from=$&settle to=$&stop
  meas tran div45_min min v(div45) from=$&settle to=$&stop
  let ratio4 = frequency*(div45_end - div45_start)/6
  let ratio8 = frequency*(fb_end - fb_start)/3
  let passed = 1
  if abs(ratio4 - 4) > 0.004
    let passed = 0
  end
  if abs(ratio8 - 8) > 0.008
    let passed = 0
  end
  if div45_max < level_high
    let passed = 0
  end
  if div45_min > level_low
    let passed = 0
  end
  echo "ceiling step f_in_ghz = $f_ghz ratio4 = $&ratio4 ratio8 = $&ratio8 div45_v = $&div45_min to $&div45_max passed = $&passed"
  if passed = 0
    break
  end
  set f_max_ghz = $f_ghz
  setplot const
  destroy all
end
echo "f_max_ghz = $f_max_ghz"
.endc
.end
