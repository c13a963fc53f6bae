pfd testbench: UP minus DN width against REF-FB offset, output alignment, power
* ------------------------------------------------------------------------------
* pfd_tb.spice    phase detector transfer, dead zone and alignment
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/pfd.spice

* ==============================================================================
* Supplies and sources
* ==============================================================================

Vpfd    vdd_pfd    0 {vdd}
Vdrive  vdd_drive  0 {vdd}

* REF from outside, 125 MHz through 50 ohm with 100 ps edges
Vref    ref_source  0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
Rref    ref_source  ref  50
Cref    ref  0 8f

* FB from an inverter the size of the TSPC output stage, about 50 ps edges
Vfb     fb_source  0 pulse({vdd} 0 4n 30p 30p 3.97n 8n)
Rfb     fb_source  fb_in  50
Xn_fb   fb fb_in 0         0         sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_fb   fb fb_in vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
Cfb     fb   0 8f

* ==============================================================================
* Phase detector and pump switch loads
* ==============================================================================

Xpfd vdd_pfd 0 ref fb up upb dn dnb pfd
Cup   up   0 10f
Cupb  upb  0 10f
Cdn   dn   0 10f
Cdnb  dnb  0 10f

* Both latches start cleared. A fixed offset of +2 ns reads as -6 ns to a
* detector that starts with DN set, and the DC solution can land either way.
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0

.control
set num_threads=1
option noinit
op
let supply = v(vdd_pfd)
setplot const
let supply = op1.supply
let threshold = supply/2

* ==============================================================================
* Path delays at the pins
* ==============================================================================

* Both sources switch at 4 ns. The FB source is then moved by the difference of
* the two pin delays, so that the pin offset of every run is set at the pins.
tran 40p 12n 0 40p
meas tran ref_pin when v(ref)=$&threshold rise=1
meas tran fb_pin  when v(fb)=$&threshold rise=1
let fb_base = 4n + ref_pin - fb_pin
setplot const
let fb_base = tran1.fb_base
destroy all

* ==============================================================================
* Transfer around zero
* ==============================================================================

* Edges of the third REF cycle are measured (REF at 20 ns at the pin).
let offsets = vector(13)
let offsets[0]  = 0
let offsets[1]  = 1p
let offsets[2]  = -1p
let offsets[3]  = 2p
let offsets[4]  = -2p
let offsets[5]  = 5p
let offsets[6]  = -5p
let offsets[7]  = 20p
let offsets[8]  = -20p
let offsets[9]  = 100p
let offsets[10] = -100p
let offsets[11] = 2n
let offsets[12] = -2n
let widths = vector(13)
let measured = vector(13)
let n = 0
while n < 13
  let offset = offsets[n]
  let fb_delay = fb_base + offset
  alter @vfb[pulse] = [ $&supply 0 $&fb_delay 30p 30p 3.97n 8n ]
  option reltol=1e-5
  tran 40p 28n 0 40p
  meas tran ref_edge when v(ref)=$&threshold rise=3
  meas tran fb_edge  when v(fb)=$&threshold rise=3
  let window = ref_edge - 3n
  meas tran up_rise when v(up)=$&threshold rise=1 td=$&window
  meas tran up_fall when v(up)=$&threshold fall=1 td=$&up_rise
  meas tran dn_rise when v(dn)=$&threshold rise=1 td=$&window
  meas tran dn_fall when v(dn)=$&threshold fall=1 td=$&dn_rise
  let offset_ps = (fb_edge - ref_edge)*1e12
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  let up_minus_dn_ps = up_ps - dn_ps
  echo "transfer offset_ps = $&offset_ps up_ps = $&up_ps dn_ps = $&dn_ps up_minus_dn_ps = $&up_minus_dn_ps"
  set width_kept = "$&up_minus_dn_ps"
  set offset_kept = "$&offset_ps"

  if n = 0
    meas tran upb_fall when v(upb)=$&threshold fall=1 td=$&window
    meas tran upb_rise when v(upb)=$&threshold rise=1 td=$&upb_fall
    meas tran dnb_fall when v(dnb)=$&threshold fall=1 td=$&window
    meas tran dnb_rise when v(dnb)=$&threshold rise=1 td=$&dnb_fall
    meas tran up_cross1 when v(up)=v(upb) cross=1 td=$&window
    meas tran up_cross2 when v(up)=v(upb) cross=2 td=$&window
    meas tran dn_cross1 when v(dn)=v(dnb) cross=1 td=$&window
    meas tran dn_cross2 when v(dn)=v(dnb) cross=2 td=$&window
    meas tran up_level1 find v(up) at=$&up_cross1
    meas tran up_level2 find v(up) at=$&up_cross2
    meas tran dn_level1 find v(dn) at=$&dn_cross1
    meas tran dn_level2 find v(dn) at=$&dn_cross2
    let period_start = ref_edge - 4n
    let period_end = ref_edge + 4n
    meas tran i_pfd avg i(vpfd) from=$&period_start to=$&period_end
    let up_min_ps = up_ps
    let dn_min_ps = dn_ps
    let skew_up_rise_ps = (up_rise - upb_fall)*1e12
    let skew_up_fall_ps = (up_fall - upb_rise)*1e12
    let skew_dn_rise_ps = (dn_rise - dnb_fall)*1e12
    let skew_dn_fall_ps = (dn_fall - dnb_rise)*1e12
    let cross_up_rise_pct = 100*up_level1/supply
    let cross_up_fall_pct = 100*up_level2/supply
    let cross_dn_rise_pct = 100*dn_level1/supply
    let cross_dn_fall_pct = 100*dn_level2/supply
    let p_pfd_uw = -i_pfd*supply*1e6
    print up_min_ps dn_min_ps
    print skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps
    print cross_up_rise_pct cross_up_fall_pct cross_dn_rise_pct cross_dn_fall_pct
    print p_pfd_uw
  end

  setplot const
  let widths[n] = $width_kept
  let measured[n] = $offset_kept
  destroy all
  let n = n + 1
end

* ==============================================================================
* Dead zone
* ==============================================================================

* The width difference less its value at zero offset must equal the pin offset.
* The worst departure is taken over the offsets up to 20 ps.
let static_offset_ps = widths[0] - measured[0]
let departure = abs(widths - widths[0] - (measured - measured[0]))
let dead_zone_error_ps = vecmax(departure[0,8])
let gain_at_1ps = (widths[1] - widths[2])/(measured[1] - measured[2])
let gain_at_2ps = (widths[3] - widths[4])/(measured[3] - measured[4])
let gain_at_2ns = (widths[11] - widths[12])/(measured[11] - measured[12])
print static_offset_ps dead_zone_error_ps gain_at_1ps gain_at_2ps gain_at_2ns
.endc
.end
