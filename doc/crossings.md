# Crossings

The specification's ranges allow corners that sign-off does not run: slow
devices at −40 °C, fast devices at 105 °C with the low supply, and the
passives against the transistors. Each block's shortest bench was run once
at these crossings, outside CI, on the schematic. Nothing here comes from
the model or an extracted layout.

## 1 Crossing corners

The four crossings below are written by `benches/corner.sh` and used by
`make crossings` (every block deck) and `make divider-crossings`.

| Name | Devices | Passives | VDD | Temperature |
|---|---|---|---|---|
| `ss_cold` | ss | high | 1.71 V | −40 °C |
| `ff_hot` | ff | low | 1.71 V | 105 °C |
| `ff_rc_high` | ff | high | 1.89 V | −40 °C |
| `ss_rc_low` | ss | low | 1.71 V | 105 °C |

The command benches ran at `ss_cold` and `ff_hot` through `signoff sim
signoff/yerquadpll.toml BENCH --corner ss --at temp=-40` and `--corner ff
--at temp=105 --at vdd=1.71`. Sign-off has no corner that swaps the
passives, so at `ff_rc_high` and `ss_rc_low` the benches ran directly on
the header of `benches/corner.sh`, as `make divider-crossings` does.

## 2 Oscillator and bias

The `vco` bench (runs `vco_probe`, `vco_bank` and `vco_span`) gives the
bank's ends, the least overlap of adjacent bands, the smallest tank swing
and the tuning linearity over the lock span of the calibrated band. The
table below was run with the presets at 0.3 and 0.7 VDD and the schematic
divider.

| Crossing | f_low (GHz) | f_high (GHz) | Least overlap | Smallest swing a side | Band, kvco_lin_pct |
|---|---|---|---|---|---|
| `ss_cold` | 3.5325 | 4.2390 | 37.9 % | 0.338 V | 11, 24.5 % |
| `ff_hot` | 3.7918 | 4.4505 | 98.7 % | 0.477 V | 5, 5.2 % |
| `ff_rc_high` | 3.5036 | 4.2082 | 68.6 % | 0.336 V | 12, 7.7 % |
| `ss_rc_low` | 3.8347 | 4.4960 | 96.3 % | 0.504 V | 4, 7.5 % |

Row 2 of the specification (bank ends and overlap) holds at every
crossing. The tuning linearity did not hold at `ss_cold`: in band 11 the
tangent ran from 79.4 to 127.6 MHz/V against a secant of 102.5 MHz/V. With
the extracted divider (`signoff sim signoff/yerquadpll.toml vco --corner ss
--at temp=-40 --at vdd=1.71`, commit 4ea8999) the bench picked band 12 and
read 26.0 %, a tangent of 78.9 to 129.7 MHz/V against a secant of
102.9 MHz/V. The varactor's |Vtp| is highest at ss and cold, which moves its
three C-V steps up by about 0.1 V against gate biases that are fixed shares
of VDD, so a lock span from 0.3 VDD saw the foot of the lowest step.

The presets now sit at 0.4 and 0.8 VDD, which puts the lock span at 0.45
to 0.75 VDD, above that foot and below the bend at the top that ss, 105 °C
shows. The `vco` bench at ss, 1.71 V, −40 °C on commit d7b320d reads
5.38 % in band 11, a tangent of 122.3 to 127.3 MHz/V against a secant of
120.8 MHz/V, where it read 26 % before. The other three crossings were not
run again at the new presets.

Row 1 of the specification (bandwidth and phase margin after trim) is the
row that the tuning can break. With the presets at 0.3 and 0.7 VDD the
`model` bench did not then complete at `ss_cold`, because its oscillator
runs found the extracted divider holding a state (section 3). In a copy of
the bench whose oscillator runs start the divider's first stage 1.2 V
apart in place of 20 mV, the characterisation and the calibration ran
(band 12, TRIM 9, lock at 1.026 V), and `pllmodel margins` on that
parameter file gave the figures below. The noise runs of the copy stopped
on the held divider, so there was no jitter estimate at the crossing.

| Figure | Limit | `ss_cold` | Band |
|---|---|---|---|
| Lowest bandwidth after trim | at least 2.3 MHz | 1.724 MHz | 12 |
| Highest bandwidth after trim | at most 3.7 MHz | 3.765 MHz | 13 |
| Least phase margin | at least 50° | 56.55° | 13 |

Both bandwidth limits were missed (model, on schematic blocks with the
extracted divider). Two changes of the gate biases and a heavier low
section did not mend the tuning (Design failures, section 5). Sign-off
now runs the `model` bench at this crossing for its cold rows, on the
drawn divider that divides there (Design failures, section 12). At the
new presets it gives a bandwidth after trim of 2.537 to 3.285 MHz, a phase
margin of 60.25° and a jitter estimate of 0.2888 ps there (band 12, TRIM 6,
model, whole CI run of commit 0c02d90).

The bias block starts at every corner and crossing on a 10 us and a 1 ms
supply ramp (`make bench BLOCK=bias`), with the model check on. IB_VCO is
up 9.3 to 11.2 us into the 10 us ramp and 1.2 to 2.5 us after PD falls.

## 3 Divider

The `divider` bench (runs `swing` and `sweep`) drives the divider through
its own coupling at the smallest band swing measured at that crossing.

| Crossing | Swing a side | Common mode | Window | Miscounts 3.4 to 4.6 GHz | f_free_ghz |
|---|---|---|---|---|---|
| `ss_cold` | 0.331 V | 0.596 V | 2.6 to 5.4 GHz | 0 | 3.048 |
| `ff_hot` | 0.477 V | 0.529 V | 2.6 to 5.4 GHz | 0 | 0 (settles) |
| `ff_rc_high` | 0.340 V | 0.502 V | 2.6 to 5.4 GHz | 0 | 0 (settles) |
| `ss_rc_low` | 0.505 V | 0.595 V | 2.6 to 5.4 GHz | 0 | 0 (settles) |

The window reached both ends of the sweep at every crossing, so the true
floor is lower and the true ceiling higher. These runs used the schematic
divider. With its clock stopped, the
first stage settles everywhere but at `ss_cold`, where it free-runs at a
3.048 GHz input. The swings and common modes are those of the final
converters (runs `div_ss_cold`, `div_ff_hot`, `divider_ff_rc_high` and
`divider_ss_rc_low`). The logic finds a dead oscillator by its
Δcount, which no free-running rate can mimic.

On the extracted divider (`signoff sim signoff/yerquadpll.toml divider
--corner ss --at temp=-40 --at vdd=1.71`, commit 5b60b95, 0.333 V a side)
the window at `ss_cold` ends at 4.4 GHz. At 4.6 GHz I, Q and D2 miscount
(20, 31 and 7 times), 5.0 GHz divides, and at 5.4 GHz D2 miscounts 7 times,
so row 3 of the specification is missed at this crossing. The oscillator
runs of the `model` bench start the first stage 20 mV apart, and at
`ss_cold` they leave it with I and IB both near 1.4 V and Q and QB both low,
and D2 without an edge, in 62 of their 64 points. A hand run of one of those
points (band 11, VCTL 0.855 V, 15 ns) stays in that state with the
converters on the outputs too, and divides when the start is 1.2 V apart.
The case is listed in `signoff/pending` as `crossing_divider_ss_cold`.

The held state is a common-mode state of the first stage's two latches,
and the bench's own sweep starts the stage 20 mV apart too, so at 4.6 GHz
it meets the same state (Design failures, section 12). Hand runs of the
sweep deck on the extracted divider (head d73adb7) give the bias and the
clock levels below, at this crossing and at the sign-off corner ss
(105 °C).

| Node | `ss_cold`, 4.4 GHz, dividing | `ss_cold`, 4.6 GHz, held | ss, 4.6 GHz |
|---|---|---|---|
| Buffer gate bias | 0.809 V | 0.809 V | 0.758 V |
| Clock nodes | 0.11 to 0.57 V | 0.04 to 0.36 V (clockm) | 0.21 to 0.66 V |
| Clock top | 0.79 to 0.85 V | 0.73 to 0.80 V | 0.87 to 0.92 V |
| First switch gate | 1.538 V | 1.534 V | 1.519 V |
| Second switch gate | 1.310 V | 1.310 V | 1.286 V |
| Phase I | 0.40 to 1.31 V | 1.39 to 1.49 V | 0.68 to 1.44 V |
| Second-stage clock | 0.13 to 0.46 V | 0.52 to 0.59 V | 0.25 to 0.60 V |

Three changes were tried on copies of the extraction, the second at two
values, with a resistor's length or a device's width edited in the netlist
and nothing redrawn. Each
ran through the divider bench (`benches/divider.py` with the header that
sign-off wrote for the corner) at this crossing and at ss, and through
the model bench's oscillator point (band 11, VCTL 0.855 V, 15 ns) from
its 20 mV start. The table gives the windows and the miscounts from 3.4 to
4.6 GHz.

| Change | Window at `ss_cold` | Miscounts | Window at ss | 20 mV start |
|---|---|---|---|---|
| None (head, run `sim_div_cold`) | 2.6 to 4.4 GHz | 65 | 2.6 to 5.4 GHz | holds |
| Clock top 1.16 to 0.77 kOhm | 2.6 to 4.2 GHz | 1 | 2.6 to 4.6 GHz | divides |
| First switch gate 1.54 to 1.27 V (Xsw1res 20 um) | 2.6 to 4.6 GHz | 0 | 2.6 to 5.0 GHz | divides, but holds in run `noise_chain` |
| First switch gate 1.54 to 1.19 V (Xsw1res 16 um) | 2.6 to 4.6 GHz | 0 | 2.6 to 4.6 GHz | divides |
| First-stage hold pairs 0.8 to 1.2 um | none, fails at 4.0 GHz | 69 | 2.6 to 4.4 GHz | divides |

Both lower switch gates divide from 2.6 to 5.4 GHz at tt and ff without a
miscount (`signoff sim ... divider --corner tt,ff` on copies with the
schematic and the extraction changed alike). With the gate at 1.27 V the
`model` bench at this crossing gets through its calibration and stops in
run `noise_chain` (band 13, converters and spine buffers on the phases),
where the stage still holds from its 20 mV start. With the gate at 1.19 V
it completes, and gives the figures below (model, on
schematic blocks with the edited extraction of the divider).

| Figure | Limit | `ss_cold`, switch gate 1.19 V |
|---|---|---|
| Band, TRIM | | 12, 9 |
| Lowest bandwidth after trim | at least 2.3 MHz | 1.72 MHz |
| Highest bandwidth after trim | at most 3.7 MHz | 3.838 MHz |
| Least phase margin | at least 50° | 56.27° |
| Integrated jitter, 10 kHz to 62.5 MHz | at most 1.5 ps | 2.748 ps |
| Lock time | at most 120 us | 95.4 us |

The lower gate costs the ceiling at ss: at 1.19 V D2 miscounts at 5.0 GHz
there, so row 3 holds with no margin. With its clock stopped the first
stage free-runs at a 3.39 GHz input at this crossing. At ss the `model`
bench with the 1.19 V gate picks the same band 13 and TRIM 7 as the head,
and every band's table lies 0.8 MHz lower, but the lowest bandwidth after
trim falls from 2.891 to 1.469 MHz (runs `sim_model_ss` and
`sim_sw16_model_ss`), so row 1 is missed there. That cause was not
traced. The lower gate is the lead for the next drawing, and until a
drawing is extracted and run at every corner the case stays pending.

## 4 Phase detector and pump

The block decks `pfd_tb` and `cp_tb` (`make bench BLOCK=pfd|cp
CORNER=...`) give the detector's pulse widths and skews, its transfer gain
at ±1 ps, the pump's sink current at TRIM 0 and 15, its largest departure
from the mid-supply current over 0.20 to 0.80 of VDD, and the charge of a
200 ps pulse on both sides at TRIM 0, 8 and 15.

| Corner | UP/DN min (ps) | Skew rise/fall (ps) | Gain at 1 ps | Sink TRIM 0/15 (uA) | Departure sink/source | Both-pulse charge (fC) |
|---|---|---|---|---|---|---|
| `ss_cold` | 317 / 296 | 10.0 / 4.4 | 1.28 | 120.5 / 270.9 | 1.17 / 0.20 % | −0.10 / 4.60 / 8.77 |
| `ff_hot` | 241 / 235 | 4.8 / 2.8 | 1.20 | 120.2 / 270.4 | 1.57 / 0.99 % | −3.61 / −0.80 / 1.09 |
| `ff_rc_high` | 187 / 183 | 8.6 / −4.8 | 1.16 | 120.1 / 270.2 | 0.95 / 0.15 % | −4.14 / −0.61 / 2.49 |
| `ss_rc_low` | 327 / 312 | 0.9 / 13.4 | 1.18 | 120.6 / 271.1 | 1.72 / 1.21 % | −1.41 / 1.62 / 4.26 |

Every run completed. The pump holds its current within 1.72 % over 0.20 to
0.80 of VDD at every crossing, so the compliance of the architecture holds.
The detector has no dead zone. The both-pulse charge at TRIM 15 at
`ss_cold`, 8.8 fC with the inverter drivers of `cp_tb`, would be about
30 ps of static phase if the PFD drove the pump the same way. The `spur`
bench, which measures the static phase with the PFD in place, was not run
at the crossings, so the static-phase stretch row has no figure there.

## 5 Filter, TSPC dividers, converters and spine buffers

The block decks `lpf_tb`, `tspc_div2_tb`, `cml2cmos_tb` and `spinebuf_tb`
ran at the four crossings (`make bench BLOCK=... CORNER=...`). Every run
completed with the model check on.

| Crossing | V_H held against its tap | V_L to V_H settling | FB and FB62 duty | Converter duty (phase, D2) |
|---|---|---|---|---|
| `ss_cold` | −3.7 mV (−0.39 %) | not found within 2 mV | 49.2 %, 50.0 % | 47.3 %, 49.1 % |
| `ff_hot` | −0.2 mV | 0.40 us | 49.7 %, 49.8 % | 50.7 %, 50.6 % |
| `ff_rc_high` | −0.2 mV | 0.74 us | 49.5 %, 49.8 % | 48.6 %, 49.6 % |
| `ss_rc_low` | +0.1 mV | 0.47 us | 49.6 %, 49.7 % | 49.2 %, 50.1 % |

At `ss_cold` the ladder holds VCTL 3.7 mV below its V_H tap, so the deck's
2 mV settling measure finds no crossing. The error moves a 2000-cycle count
at V_H by about 0.4 counts, and the loop bench measures the presets at its
own corner, so the model sees them as they are. The TSPC chain divides its
1 GHz input at every crossing and passes the deck's ceiling steps up to
3.5 GHz at `ss_cold`. The converter deck drives its own 0.25 V input, not
the divider's swing; the `phases` bench holds the duty cycle at the spine.

## 6 Not run

The loop, spur and phases benches were not run at the crossings. The
`model` bench was run at `ss_cold` only, and stopped on the held divider
(sections 2 and 3).
`quaddiv_tb` at `ss_cold` and 0.25 V miscounts D2 at 4.3 GHz
with its ideal loads, while the `divider` bench with real loads divides
from 2.6 to 5.4 GHz there (Design failures, section 6).
