# yerquadpll 4.0 GHz quadrature clock PLL

Datasheet of the SKY130 clock IP for a PHY base die.

## 1 Description

yerquadpll is an integer-N charge-pump PLL that multiplies a 125 MHz
reference by 32, or a 100 MHz reference by 40, in an LC oscillator at
4.0 GHz and divides the oscillator by two in a quadrature divider, which
hands four 2.0 GHz phases (I, Q, IB, QB) to the PHY clock spine. The
reference mode is set by the static pin RATE, which selects the feedback
divider's modulus and a step of the pump's unit current. It runs from one
1.8 V supply (±5 %) over −40 to 105 °C. Logic clocked at half the
reference rate (62.5 or 50 MHz) starts the loop, finds the
oscillator's band, trims the pump current so that Icp·|Kvco| and with it
the loop bandwidth stay constant, reports lock and watches the reference.
An APB3 port gives access to the codes, the counts and the calibration's
settings.

The IP contains the blocks below.

| Block | Function |
|---|---|
| Reference buffer and PFD | static CMOS tri-state detector with a reset delay longer than the pump's switching time |
| Charge pump | current-steering pump with a unity-gain buffer on its idle node, Icp = IU·(12 + TRIM), IU 1.3 times a copy of VDD/R with RATE low and 1.25 times that with RATE high |
| Loop filter | second-order passive filter (R, C1, C2) and a switched resistor ladder that forces VCTL to V_L = 0.40·VDD or V_H = 0.80·VDD |
| Oscillator | NMOS cross-coupled LC oscillator with PMOS inversion-mode varactors and a 4-bit switched MIM bank, coil off the die (pi model, Q of 10) |
| Quadrature divider | two ÷2 stages of single-clock dynamic-load latches, the first stage's master and slave giving I and Q |
| Converters and spine buffers | CML-to-CMOS converters and tapered inverters, one per phase, each driving its spine load |
| Feedback divider | CML-to-CMOS converter on D2 (1.0 GHz), a TSPC ÷4/5 dual-modulus prescaler and one TSPC ÷2 stage, dividing D2 by 8 to FB at 125 MHz with RATE low and by 10 to 100 MHz with RATE high, and TSPC ÷2 copies REF62 and FB62 for the logic |
| Bias | beta multiplier with start-up, and VDD/R references for the pump and the divider |
| Control logic | start-up sequencer, band search, pump trim, lock and reference watch, reference mode held from reset, APB3 registers (sky130hd standard cells) |

The block diagram follows.

```
 REF 125 or 100 MHz ─┬─► PFD ─UP/DN─► pump ─► VCTL ─► oscillator 4.0 GHz ─► quadrature divider ─I,Q,IB,QB─► converters ─► spine buffers ─► SPINE_*
                     │    ▲             ▲ TRIM   │ filter   ▲ BAND                  │ D2 1.0 GHz
                     │    │             │ RATE   │ ladder   │                       ▼
                     │    └── FB 125 or 100 MHz ◄── TSPC ÷2 ◄── TSPC ÷4/5 ◄──── converter
                     ▼                      │                       ▲ MOD = RATE_SEL
               TSPC ÷2 ─► REF62             └─► TSPC ÷2 (inverted FB) ─► FB62
                             │                       │
                             ▼                       ▼
               control logic (REF62): PD, BAND, TRIM, RATE_SEL, PRESET_EN, PRESET_SEL, CP_EN, LOCK, REF_LOST, APB3
```

## 2 Pins

The IP's pins are listed below. The digital pins are 1.8 V CMOS levels.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | 1.8 V supply of the analog blocks |
| VSS | supply | | ground of the analog blocks |
| VPWR, VGND | supply | | 1.8 V supply and ground of the control logic's standard cells |
| REF | input | REF | 125 MHz reference with RATE low, 100 MHz reference with RATE high |
| RST_N | input | asynchronous | reset of the control logic, active low, released synchronously in each clock domain |
| RATE | input | static | reference mode, low for 125 MHz (N = 32) and high for 100 MHz (N = 40), sampled while the logic is in reset |
| SPINE_I, SPINE_Q, SPINE_IB, SPINE_QB | output | 2.0 GHz | the four phases, I leading Q by 90° |
| LOCK | output | REF62 | the loop is locked |
| REF_LOST | output | FB62 | REF62 has stopped for 32 FB62 cycles, or its loss has not yet been seen by the REF62 domain |
| REF62 | output | REF62 | REF divided by two, the clock of the APB3 port |
| PSEL, PENABLE, PWRITE | input | REF62 | APB3 control |
| PADDR[3:0] | input | REF62 | register index |
| PWDATA[15:0] | input | REF62 | write data |
| PRDATA[15:0] | output | REF62 | read data |
| PREADY | output | REF62 | always high, no wait states |
| PSLVERR | output | REF62 | unmapped index, or a write to a read-only register |

The logic drives the analog blocks through the internal connections
below.

| Net | From | To | Function |
|---|---|---|---|
| PD | logic | bias | powers the analog blocks down while high |
| BAND[3:0] | logic | oscillator | band code; the frequency rises with the code |
| TRIM[3:0] | logic | pump | pump current IU·(12 + TRIM) |
| PRESET_EN, PRESET_SEL | logic | filter | ladder on, and V_H (high) or V_L (low) |
| CP_EN | logic | pump | pump enabled |
| RATE_SEL | logic | feedback divider, pump | mode held from reset. While it is high, the prescaler divides by 5 and the pump's unit current is 1.25 times higher |
| FB62 | feedback divider | logic | FB divided by two, toggling on FB's falling edge |
| REF62 | reference divider | logic | REF divided by two |

## 3 Operating conditions

The IP is specified over the conditions below. The figures of section 4
are given at three corners, each a combination of these.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD, VPWR | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | −40 | 27 | 105 | °C |
| Reference frequency, RATE low | | 125 | | MHz |
| Reference frequency, RATE high | | 100 | | MHz |
| Reference edges, 0 to 100 % | | 100 | | ps |
| Spine load of each phase | | 500 um of metal 4 (1 um wide) into 200 fF | | |
| Coil | | centre-tapped, 2 nH differential, halves coupled with k = 0.5, Q of 10 at 4 GHz | | |

The corners are given below. Passives high means the kit's high-resistance
and high-capacitance corner for its resistors and MIM capacitors.

| Corner | Devices | Passives | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.80 V | 27 °C |
| ss | slow | high | 1.71 V | 105 °C |
| ff | fast | low | 1.89 V | −40 °C |

## 4 Electrical characteristics

### 4.1 Specified characteristics

The table gives every row of the specification with its limit and its
least, typical (tt) and greatest figure over the corners, or over the 30
mismatch samples at tt for the phase rows. The stretch row of quadrature
over mismatch is judged on the mean plus three sigma of the same 30
samples. Each figure names its bench and run. A figure marked model comes from the loop model on the parameters
that the same bench measured at that corner. A transistor figure comes
from the divider's extraction with every other block as its schematic
with estimated wire loads, except the window row, which simulates the
drawn divider alone. The `divider` bench sweeps its input from 2.6 to
5.4 GHz, so a window figure at either end of the sweep is a bound and
reads "at most 2.6" or "at least 5.4". Random jitter is an estimate from
device noise and simulated sensitivities, because ngspice has no periodic
noise analysis.

<!-- characteristics: begin -->

This table is generated by `doc/characteristics.py` from the whole CI run of commit c9e5cd8 (configurations `yerquadpll` and `quaddiv`), with each row's status as sign-off judged it.

| Characteristic | Limit | Min | Typ (tt) | Max | Unit | Bench, run | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Loop bandwidth after trim, lowest over bands | at least 2.3 MHz | 2.501 | 2.786 | 2.786 | MHz | `model`, `model_all` | model | met |
| Loop bandwidth after trim, highest over bands | at most 3.7 MHz | 2.804 | 3.045 | 3.045 | MHz | `model`, `model_all` | model | met |
| Phase margin after trim, lowest over bands | at least 50° | 59.01 | 60.07 | 60.24 | ° | `model`, `model_all` | model | met |
| Bank's lowest frequency in the control window | at most 3.9 GHz | 3.4678 | 3.644 | 3.8126 | GHz | `vco`, `vco_bank` | transistors, quaddiv extracted, other blocks schematic | met |
| Bank's highest frequency in the control window | at least 4.1 GHz | 4.1414 | 4.3198 | 4.4864 | GHz | `vco`, `vco_bank` | transistors, quaddiv extracted, other blocks schematic | met |
| Least overlap of adjacent bands, share of a step | at least 30 % | 70.7 | 98.4 | 116.3 | % | `vco`, `vco_bank` | transistors, quaddiv extracted, other blocks schematic | met |
| Divider window, floor | at most 3.4 GHz | at most 2.6 | at most 2.6 | at most 2.6 | GHz | `divider`, `sweep` | transistors, quaddiv extracted, other blocks schematic | met |
| Divider window, ceiling | at least 4.6 GHz | 5.0 | at least 5.4 | at least 5.4 | GHz | `divider`, `sweep` | transistors, quaddiv extracted, other blocks schematic | met |
| Quadrature spacing error without trim, over mismatch | at most 4° | 0.639 | – | 3.01 | ° | `phases`, a run for each of 30 mismatch samples at tt | transistors, quaddiv extracted, other blocks schematic | met |
| Duty-cycle error from 50 % without trim, over mismatch | at most 3 % | 0.665 | – | 1.226 | % | `phases`, a run for each of 30 mismatch samples at tt | transistors, quaddiv extracted, other blocks schematic | met |
| Integrated jitter, 10 kHz to 62.5 MHz (estimate) | at most 1.5 ps | 0.469 | 0.6809 | 1.0489 | ps | `model`, `noise_*` and `model_all` | model | met |
| Reference spur | at most -45 dBc | -57.72 | -57.72 | -56.38 | dBc | `spur`, `spur_tone0` and `spur_tone1` | transistors, quaddiv extracted, other blocks schematic | met |
| Lock time from reset, band search and trim included | at most 120 µs | 87.748 | 87.748 | 87.748 | µs | `model`, `model_all` | model | met |
| Supply power in lock, phase generator and spine buffers included | at most 40 mW | – | 25.39 | – | mW | `loop`, `step` | transistors, quaddiv extracted, other blocks schematic | met |
| Settling from the preset and a phase error, tt | at most 2000 ns | – | 532.1 | – | ns | `loop`, `settle` | PFD, pump and filter on transistors (schematic), fitted oscillator | met |
| Settling from the preset and a phase error | at most 2000 ns | 532.1 | 532.1 | 1108.1 | ns | `loop`, `settle` | PFD, pump and filter on transistors (schematic), fitted oscillator | met |
| Edge spacing peak to peak, last 64 cycles of the settling | at most 10 ps | 1.07 | 1.07 | 4.96 | ps | `loop`, `settle` | PFD, pump and filter on transistors (schematic), fitted oscillator | met |
| Feedback periods not 32 oscillator periods, ten cycles in lock | at most 0 | 0.0 | 0.0 | 0.0 |  | `loop`, `step` | transistors, quaddiv extracted, other blocks schematic | met |
| VCTL correction in ten cycles with FB late, over the model's | 0.5 to 2 | 1.144 | 1.209 | 1.271 |  | `loop`, `step` and `model_step` | transistors, quaddiv extracted, other blocks schematic, and model | met |
| Model against transistors, phase step response | at most 20 % | 10.0 | 15.68 | 19.66 | % | `loop`, `step` and `model_step` | transistors, quaddiv extracted, other blocks schematic, and model | met |
| Logic bench failures, calibration failure case included | at most 0 | – | 0.0 | – |  | `logic`, `logic_bench` | RTL with the model | met |
| Outputs unknown after reset | at most 0 | – | 0.0 | – |  | `logic`, Icarus reset test | RTL | met |
| Routing and antenna violations of the logic | at most 0 | – | 0.0 | – |  | `flow`, `flow` | logic through the flow | met |
| Setup slack of the logic, slow corner, 5 % derate | at least 0 ns | – | 1.1363 | – | ns | `flow`, `flow` | logic through the flow | met |
| Hold slack of the logic, slow corner, 5 % derate | at least 0 ns | – | 0.6925 | – | ns | `flow`, `flow` | logic through the flow | met |
| Setup slack of the logic, fast corner, 5 % derate | at least 0 ns | – | 3.4451 | – | ns | `flow`, `flow` | logic through the flow | met |
| Hold slack of the logic, fast corner, 5 % derate | at least 0 ns | – | 0.1917 | – | ns | `flow`, `flow` | logic through the flow | met |
| Loop bandwidth after trim, lowest over bands, ss, -40 °C | at least 2.3 MHz | 2.485 | – | 2.485 | MHz | `model`, `model_all` | model | met |
| Loop bandwidth after trim, highest over bands, ss, -40 °C | at most 3.7 MHz | 3.25 | – | 3.25 | MHz | `model`, `model_all` | model | met |
| Phase margin after trim, lowest over bands, ss, -40 °C | at least 50° | 60.41 | – | 60.41 | ° | `model`, `model_all` | model | met |
| Integrated jitter, 10 kHz to 62.5 MHz, ss, -40 °C (estimate) | at most 1.5 ps | 0.2889 | – | 0.2889 | ps | `model`, `noise_*` and `model_all` | model | met |
| Lock time from reset, ss, -40 °C | at most 120 µs | 87.748 | – | 87.748 | µs | `model`, `model_all` | model | met |
| Divider window, floor, ss, -40 °C | at most 3.4 GHz | at most 2.6 | – | at most 2.6 | GHz | `divider`, `sweep` | transistors, quaddiv extracted, other blocks schematic | met |
| Divider window, ceiling, ss, -40 °C | at least 4.6 GHz | 5.0 | – | 5.0 | GHz | `divider`, `sweep` | transistors, quaddiv extracted, other blocks schematic | met |
| 100 MHz reference: loop bandwidth after trim, lowest over bands | at least 2.3 MHz | 2.235 | 2.501 | 2.501 | MHz | `model`, `model_ref100` | model | unmet, best figure 2.235 MHz |
| 100 MHz reference: loop bandwidth after trim, highest over bands | at most 3.7 MHz | 2.511 | 2.734 | 2.734 | MHz | `model`, `model_ref100` | model | met |
| 100 MHz reference: phase margin after trim, lowest over bands | at least 50° | 57.25 | 59.65 | 59.91 | ° | `model`, `model_ref100` | model | met |
| 100 MHz reference: integrated jitter, 10 kHz to 50 MHz (estimate) | at most 1.5 ps | 0.4966 | 0.7178 | 1.2223 | ps | `model`, `noise_*` and `model_ref100` | model | met |
| 100 MHz reference: lock time from reset | at most 120 µs | 109.685 | 109.685 | 109.685 | µs | `model`, `model_ref100` | model | met |
| 100 MHz reference: reference spur | at most -45 dBc | -58.4 | -56.59 | -55.12 | dBc | `spur`, `spur_tone0_ref100` and `spur_tone1_ref100` | transistors, quaddiv extracted, other blocks schematic | met |
| 100 MHz reference: settling from the preset | at most 2000 ns | 705.1 | 705.1 | 1055.1 | ns | `loop`, `ref100_settle` | PFD, pump and filter on transistors (schematic), fitted oscillator | met |
| 100 MHz reference: edge spacing peak to peak, last 64 cycles | at most 10 ps | 2.62 | 4.14 | 5.04 | ps | `loop`, `ref100_settle` | PFD, pump and filter on transistors (schematic), fitted oscillator | met |
| 100 MHz reference: feedback periods not 40 oscillator periods | at most 0 | 0.0 | 0.0 | 0.0 |  | `loop`, `ref100_lock` | transistors, quaddiv extracted, other blocks schematic | met |
| Duty-cycle error with the corrector settled, over mismatch | at most 1 % | – | – | – | % | `phases` | transistors | not measured |
| Quadrature spacing error with the corrector settled, over mismatch | at most 4° | – | – | – | ° | `phases` | transistors | not measured |
| Input duty distortion that the corrector brings within 1 % | at least 6 % | – | – | – | % | `phases` | transistors | not measured |
| Supply power of the four correctors and detectors | at most 1.5 mW | – | – | – | mW | `phases` | transistors | not measured |
| Integrated jitter at tt (estimate) | at most 1.2 ps | – | 0.6809 | – | ps | `model`, `model_all` | model | stretch, met |
| Static phase error after trim | at most 20 ps | 52.32 | 68.87 | 70.56 | ps | `spur`, `spur_tone0` and `spur_tone1` | transistors, quaddiv extracted, other blocks schematic | stretch, unmet at 70.56 ps |
| Quadrature spacing error at the far end, nominal | at most 4° | 0.28 | 0.387 | 0.846 | ° | `spine`, `spine_tran` | transistors, quaddiv extracted, other blocks schematic | met |
| Skew of the four phases at the far end, nominal | at most 5.556 ps | 0.273 | 0.383 | 0.999 | ps | `spine`, `spine_tran` | transistors, quaddiv extracted, other blocks schematic | stretch, met |
| Quadrature spacing error without trim, mean plus 3 sigma over mismatch | at most 4° | – | – | 3.6722 | ° | `phases`, mean plus 3 sigma of 30 mismatch samples at tt | transistors, quaddiv extracted, other blocks schematic | stretch, met |
| Loop bandwidth after trim, lowest, against the budget at tt | at least 2.36 MHz | – | 2.786 | – | MHz | `model`, `model_all` | model | met |
| Loop bandwidth after trim, highest, against the budget at tt | at most 3.48 MHz | – | 3.045 | – | MHz | `model`, `model_all` | model | met |
| Drawn divider alone, miscounts from 3.4 to 4.6 GHz | at most 0 | 0.0 | 0.0 | 0.0 |  | `window`, `window` | extracted layout | met |
| Drawn divider alone, miscounts from 3.4 to 4.6 GHz, ss, -40 °C | at most 0 | 0.0 | – | 0.0 |  | `window`, `window` | extracted layout | met |

<!-- characteristics: end -->

### 4.2 Phase generator at the spine

The figures below describe the four phases at the far end of their spine
loads, from the divider's extraction with schematic converters and spine
buffers (bench `spine`), driven at each corner by the smallest tank swing
that the oscillator gives there. Quadrature and duty cycle are nominal
here, and the specification bounds them over mismatch in section 4.1.
Skew is the worst distance of a far-end rising edge from its
quarter-period slot, with the slots placed at the mean of the four
phases, so a delay common to all four is not skew. Edge times are the
slowest of the four phases. The added jitter is an estimate from `.noise`
at bias points of each stage, with every node held at mid-swing, over the
slew of its edge. It leaves out the oscillator's own noise, the supply
and any correlation between stages. Supply power covers the divider with
its bias current, the four converters and the four spine buffers with
their loads.

<!-- spine: begin -->

This table is generated by `doc/characteristics.py` from the whole CI run of commit c9e5cd8, bench `spine`, runs `swing`, `spine_tran` and `noise_*`, on transistors with the divider extracted and every other block schematic, nominal devices.

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| Drive, smallest tank swing a side (run `swing`) | 0.4211 | 0.3363 | 0.4944 | V |
| Quadrature spacing error | 0.387 | 0.846 | 0.280 | ° |
| Duty-cycle error from 50 %, worst phase | 0.665 | 0.206 | 1.485 | % |
| Skew, worst edge from its quarter-period slot | 0.383 | 0.999 | 0.273 | ps |
| Rise time, 20 to 80 %, slowest phase | 69.41 | 88.88 | 51.30 | ps |
| Fall time, 80 to 20 %, slowest phase | 61.73 | 87.21 | 39.15 | ps |
| Added jitter, 10 kHz to 62.5 MHz (estimate) | 27.68 | 67.72 | 21.60 | fs |
| Added jitter, 10 kHz to 1 GHz (estimate) | 103.58 | 183.77 | 81.37 | fs |
| Supply power, divider | 6.986 | 4.982 | 9.663 | mW |
| Supply power, divider's bias current | 0.090 | 0.070 | 0.117 | mW |
| Supply power, four converters | 3.340 | 3.056 | 3.717 | mW |
| Supply power, four spine buffers | 7.524 | 7.289 | 7.494 | mW |
| Supply power, phase generator | 17.941 | 15.397 | 20.991 | mW |

<!-- spine: end -->

### 4.3 Control logic

The control logic is taken through the kit's stock OpenROAD flow on
sky130hd by `flow/run.py` (bench `flow`), with the slow (ss, 1.60 V,
100 °C) and fast (ff, 1.95 V, −40 °C) libraries and a 5 % derate. The
routed database is then timed at one library corner at a time with
parasitics extracted for that corner. Its figures, with the area and a
vectorless power estimate at tt, are given below. The logic's power is
not part of the transistor power figure of section 4.1.

<!-- flow: begin -->

This table is generated by `doc/characteristics.py` from the whole CI run of commit c9e5cd8, bench `flow`, the stock OpenROAD flow of the control logic on sky130hd, figures read by OpenROAD on the routed database.

| Characteristic | Value | Unit |
|---|---|---|
| Detailed-route DRC markers | 0 |  |
| Antenna violations | 0 |  |
| Worst setup slack, slow library corner, 5 % derate | 1.1363 | ns |
| Worst hold slack, slow library corner, 5 % derate | 0.6925 | ns |
| Worst setup slack, fast library corner, 5 % derate | 3.4451 | ns |
| Worst hold slack, fast library corner, 5 % derate | 0.1917 | ns |
| Standard cells, fill and taps excluded | 2846 |  |
| Standard-cell area | 27792.9 | µm² |
| Core area | 61711.7 | µm² |
| Power at tt_025C_1v80, inputs toggling 0.1 a cycle | 3.1874 | mW |

<!-- flow: end -->

## 5 Functional description

### 5.1 Loop

The loop is a type-II, third-order charge-pump loop with its crossover
near 2.9 MHz. UP is asserted while REF leads FB and makes the pump sink
current from VCTL, because the oscillator's frequency falls as VCTL rises.
The pump's unit current is 1.3 times a copy of VDD/R, with R of the same
resistor as the filter, and the presets are ratios of VDD, so the trim sets
Icp·|Kvco|·R and the bandwidth moves only with ratios. With RATE high the
unit current steps by 1.25 times to match N = 40 (below and section 5.5).
The detector's gain
is taken into the filter as built, at the lock VCTL and the calibrated
TRIM, where VCTL moves on C2 during a pulse. The filter's R of 19 kOhm and
C1 of 13.3 pF are sized on that gain, which puts the zero near 0.63 MHz
and the C2 pole about five times above the crossover.

The ladder presets VCTL to V_L = 0.40·VDD or V_H = 0.80·VDD, and the loop
locks between V_L + 0.09 V and V_L + 0.60 V, about 0.45 to 0.75 VDD. That
span is the straight part of the tuning curve that every corner and the
crossing of ss with −40 °C share. Below it lies the foot of the lowest
varactor step at ss and cold, and above it the curve bends down at ss and
105 °C.

The phase margin of section 4.1 comes from the model's linear part on the
values that the bench measured at that corner. Besides the filter it
counts the delays and lags listed below.

- The sampling delay of half a reference period.
- The feedback latency from the oscillator's edge to FB at the PFD's
  input, summed stage by stage over the clock buffer, both divider stages,
  the D2 converter, the prescaler and the last TSPC stage, with RATE set
  as in the mode that the model runs (run `latency`).
- The delay from the PFD's inputs to the pump's switches, the mean of the
  UP and DN paths (run `latency`).
- The varactor gates' lag-lead behind VCTL through their bias resistors
  and coupling capacitors, fitted from the charge of a VCTL step under one
  of two oscillator copies (run `osc_cap`).
- The pole of a series resistor ahead of the varactors' node, which is
  zero because that branch is not built.

The model also takes the pump's zero-charge offset against VCTL at the lock
VCTL and at both ends of the lock span, where the loop comes to rest. The
values measured at each corner and at the cold crossing are given below
(bench `model`, runs `filter`, `osc_cap`, `pump`, `latency`, `pump_gain`,
`pump_zero_0`, `pump_zero_1` and `model_calibrate`, in the whole CI run
of commit 0c02d90, schematic with the divider extracted). In that run the
feedback divider was three TSPC ÷2 stages and the pump had no mode step,
so the latency and the pump's figures are those of the 125 MHz mode on the
former divider.

| Quantity | tt | ss | ff | ss, −40 °C | Unit |
|---|---|---|---|---|---|
| Filter R | 19.16 | 22.53 | 16.08 | 20.97 | kΩ |
| Filter C1 | 13.290 | 14.905 | 11.760 | 14.909 | pF |
| Filter C2 | 0.298 | 0.330 | 0.266 | 0.328 | pF |
| VCTL node capacitance, varactors and their well diode | 315.7 | 336.4 | 299.7 | 264.7 | fF |
| V_L preset | 0.7202 | 0.6842 | 0.7561 | 0.6842 | V |
| V_H preset | 1.4401 | 1.3681 | 1.5120 | 1.3680 | V |
| Pump UP current at the calibrated TRIM | 236.00 | 203.82 | 307.50 | 207.18 | uA |
| Pump DN current at the calibrated TRIM | 235.03 | 203.17 | 306.34 | 205.56 | uA |
| Pump compliance | 0.216 to 1.602 | 0.239 to 1.505 | 0.189 to 1.701 | 0.171 to 1.539 | V |
| PFD reset pulse | 230.4 | 301.5 | 173.8 | 290.7 | ps |
| Detector gain into the filter near lock | 1.1549 | 1.0391 | 1.0605 | 1.1917 | |
| Zero-charge offset at V_L + 0.09 V | −50.69 | −52.22 | −35.06 | −55.75 | ps |
| Zero-charge offset at the lock VCTL | 4.26 | −6.50 | 26.24 | 4.84 | ps |
| Zero-charge offset at V_L + 0.60 V | 32.61 | 12.27 | 41.29 | −2.59 | ps |
| Lock VCTL | 1.0810 | 0.9964 | 1.2457 | 1.1821 | V |
| Feedback latency, oscillator edge to FB at the PFD | 609.5 | 768.2 | 478.8 | 766.6 | ps |
| Delay from the PFD's inputs to the pump's switches | 488.9 | 642.4 | 378.1 | 617.0 | ps |
| Varactor gates' lag-lead, zero | 6.698 | 6.982 | 5.846 | 5.654 | ns |
| Varactor gates' lag-lead, pole | 7.292 | 7.506 | 6.439 | 6.266 | ns |
| Calibrated band, TRIM (run `model_calibrate`) | 9, 6 | 13, 7 | 5, 7 | 12, 6 | |

The pump must hold its current up to the top of the lock span plus the
0.145 V by which a 100 K cold drift after calibration moves the lock, with
100 mV to spare. This is the pump's sizing at ss, where the target is
1.528 V. Its source stack and switches are sized for that end, and a clamp
holds the idle node under about VDD − 0.2 V. Run `pump` puts the source's
end at 1.505 V at ss, 23 mV short of its target. At tt and ff it reaches
1.602 and 1.701 V against targets of 1.595 and 1.663 V, and at the
crossing it holds to the sweep's end of 1.539 V against 1.528 V. The
`logic` bench checks a drift from the span's top on the tables of ss only.
In case `drift_100k_top` the loop locks at V_L + 0.60 V, drifts by 100 K
toward cold and holds lock, and in case `drift_100k_top_ceiling`, with the
pump's ceiling 25 mV short of the drifted lock, the loss is flagged and
the loop recalibrates and locks again. With fast devices at 1.89 V, a
cold drift from 105 °C loses lock (section 6.6).

The pump's mode step switches its reference between two stacks under
their own cascodes, 20/8 with RATE low and 16/8 with RATE high, at the
same current density. The unit current therefore steps by 20/16 = 1.25,
and the output legs, switches, TRIM weights and GAIN are the same in both
modes. The switches, idle buffer and clamps are sized to carry the stepped
current at TRIM 15 at ss, 1.71 V, −40 °C. Hand runs of the pump bench with
both modes in one session (design failures, section 4) give a step of
1.2496 to 1.2538 over every TRIM code, and at that crossing TRIM 15 gives
390 µA up and 386 µA down, within 1.1 % of each other over the lock span.
An earlier hand run with the reference current raised 1.25 times on a copy
of the bias also found no output leg in triode and the idle node held.

The charge that reaches the filter grows less than the DC current. In the
same hand runs, at the lock TRIM and VCTL of the `model` bench in the whole
CI run of commit 0c02d90, the detector's gain into the filter near lock is
1.027, 0.952, 0.872 and 0.966 with RATE high at tt, ss, ff and ss, −40 °C,
against 1.155, 1.039, 1.060 and 1.192 with RATE low. The step thus
delivers only 1.11, 1.15, 1.03 and 1.01 times the charge per picosecond of
phase error. The loss grows with VCTL, and ff and the cold crossing lock
highest (1.246 and 1.182 V), where the sink switch has the least gate
drive. Its cause has not been traced. Wider switches or stronger drivers
would change the 125 MHz mode's pump, so the model of the 100 MHz mode
takes the gain measured with RATE high, and the loss shows in that mode's
bandwidth after trim (section 5.5).

The response to a phase step is measured on the whole PLL on transistors
(run `step`) and on the model (run `model_step`), each started in lock with
REF 200 ps early. The transistors' undershoot, the least phase error past
zero with its time from the close, is given below beside the model's, as
the record lines of bench `loop` (whole CI run of commit 0c02d90).
The row model_agreement of section 4.1 compares the two responses over the
run, which lasted 190, 174 and 182 ns from the close at tt, ss and ff.

| Corner | Transistors' undershoot | Model's undershoot | Model against transistors |
|---|---|---|---|
| tt | −54.75 ps at 179.9 ns | −28.01 ps at 163.8 ns | 13.61 % |
| ss | −65.70 ps at 163.9 ns | −32.36 ps at 163.8 ns | 16.67 % |
| ff | −31.90 ps at 163.9 ns | −14.53 ps at 171.8 ns | 11.48 % |

The two undershoots now fall within about 16 ns of each other, but the
model's is about half as deep as the transistors' at every corner, so the
model's loop is still better damped than the circuit's. The cause has not
been traced.

The static phase error is FB's lateness at which the pump's net charge is
zero with the oscillator on VCTL, the worst of four phases of the
oscillator's ripple. It is measured at both ends of the lock span on the
present pump and filter (bench `spur`, runs `spur_tone0` at V_L + 0.09 V
and `spur_tone1` at V_L + 0.60 V, whole CI run of commit 0c02d90), with
the reference spur of each end. A negative lateness means FB early. The
spur bench runs at tt, ss and ff only, and not at ss, 1.71 V, −40 °C.

| Corner | Static phase at V_L + 0.09 V | Static phase at V_L + 0.60 V | Spur at V_L + 0.09 V | Spur at V_L + 0.60 V |
|---|---|---|---|---|
| tt | −79.09 ps | +30.85 ps | −55.62 dBc | −68.06 dBc |
| ss | −70.59 ps | +23.48 ps | −56.49 dBc | −69.42 dBc |
| ff | −52.25 ps | +32.67 ps | −57.22 dBc | −60.47 dBc |

The static phase at the span's bottom is 52.25 to 79.09 ps over the three
corners, against the 40 ps that the rebuilt pump aimed for and the 20 ps
of the stretch row, while the top stays within 33 ps. Its mean over the
four ripple phases moves by about 84 ps from the span's bottom to its top
at tt (−56.52 to +27.45 ps). Source switches of 60 um, which lifted the
compliance at ss to the sweep's end of 1.539 V, widened that spread to
about 120 ps at tt on the earlier filter of 27 kOhm and 8 pF (design
failures, section 4).

### 5.2 Oscillator and band bank

The bank has 16 bands. A set BAND bit removes its capacitor pair, so the
frequency rises with the code, and within a band it falls as VCTL rises.
The varactors' gates are held at three staggered biases so that their
three C-V steps keep the slope nearly constant over the lock span. Their
wells sit on VCTL and carry the kit's n-well diode to the substrate (about
37 fF at tt), which counts in C2. The
tuning curves of every band at every corner are plotted in
`doc/tuning.png`.

![Tuning curves](tuning.png)

### 5.3 Phase generator

The first ÷2 stage is built from single-clock dynamic-load latches. The
clock drives the source of each latch's common-gate NMOS switch and the
gates of its PMOS loads, so one clock both selects sampling or holding and
sets the load. The first stage's clock is a low-impedance CML buffer
coupled to the tank through MIM capacitors. The master's output is I and
the slave's is Q, and each output carries one converter and one follower
input, so the four phases see equal loads. A second ÷2 stage behind source
followers gives D2 at 1.0 GHz for the feedback divider. The first stage's
PMOS loads are LVT devices (w 6 um, l 0.35 um), so that they track the LVT
pull-downs at ss, 1.71 V and −40 °C, where regular-Vt loads let the stage
hold a common-mode state.

With its clock stopped the first stage settles to its balanced state at tt,
ss and ff, with all four phases at 1.29, 1.26 and 1.31 V, and free-runs at
ss, 1.71 V and −40 °C at the rate of a 7.163 GHz input (`divider` bench,
run `sweep`, whole CI run of commit 0c02d90, extracted divider). Which of
the two it does also depends on how the clock died, so the logic detects a
dead oscillator by its count change between the presets and never by this
rate.

### 5.4 Feedback divider and logic clocks

D2 is converted to CMOS and divided by a TSPC ÷4/5 dual-modulus prescaler
and one TSPC ÷2 stage to FB, which has a 50 % duty cycle. RATE_SEL drives
the prescaler's modulus input MOD, so the chain divides D2 by 8 (FB at
125 MHz) with RATE low and by 10 (FB at 100 MHz) with RATE high.

The prescaler is built on three TSPC flip-flops whose output stages are
clocked by a delayed copy of the clock that rises late and falls fast,
the clock-delay flip-flop of "A CMOS High-Speed Dual-Modulus Prescaler
with New Flip-Flop" (section 3). A flip-flop in this counter can load a 1
over a 1, and with its output stage on the clock itself the held output
dipped by up to 1.6 V at ff and 1 GHz. On the delayed clock the dip is at
most 0.23 V at tt and ff (hand deck of the prescaler and the last TSPC
stage, design failures, section 7). The first stages are complementary
rather than ratioed, because 1 GHz needs no more speed and a ratioed gate
draws current in every low clock phase.

The prescaler's window is measured in run `prescaler` of bench `divider`
at every corner that the bench runs, the cold crossing included. The
prescaler and the last TSPC stage are clocked through an inverter sized as
the D2 converter's output stage, from a pulse with 30 ps edges, at 0.25,
1.0, 2.5, 3.0 and 3.5 GHz, with RATE low and then high in one session. A
rate passes when every FB period after four settling cycles holds exactly
8 or 10 clock periods, and the window is the range of passing rates about
1.0 GHz, so a window figure at either end of the sweep is a bound. The run
prints the record lines below, which no row of the specification judges.

| Record | Meaning | Unit |
|---|---|---|
| `prescaler_floor_div8_ghz`, `prescaler_ceiling_div8_ghz` | window dividing by 8 | GHz |
| `prescaler_floor_div10_ghz`, `prescaler_ceiling_div10_ghz` | window dividing by 10 | GHz |
| `prescaler_power_uw` | the prescaler's own supply power at 1.0 GHz, the higher of the two moduli | µW |

On the hand deck at ss, 1.71 V, −40 °C, with the delayed clock's buffer
and the flip-flops' stacks at their present widths, the ceiling was
3.0 GHz dividing by 8 and 3.5 GHz dividing by 10 (design failures,
section 7).

REF62 and FB62 are REF and FB divided by two. FB62 toggles on FB's
falling edge, half a reference period from REF62's rising edge in lock
(4 ns with RATE low, 5 ns with RATE high), so the logic never samples the
feedback count while it changes. Bench `loop` prints the least time
between an FB62 edge and a REF62 rising edge over ten reference cycles in
lock, on transistors, as the record `fb62_clearance_ns` (run `step`) and
`ref100_fb62_clearance_ns` (run `ref100_lock`).

### 5.5 Reference modes

RATE sets the reference mode. The logic samples it during reset and holds
it on RATE_SEL and in STATUS.RATE until the next reset (section 6.1). The
oscillator runs at 4.0 GHz in both modes, so the logic's counts,
thresholds and GAIN are the same. The pump's mode step is sized so that
Icp·|Kvco|/N, and with it the crossover, is the same as with RATE low.
The two modes are compared below.

| Quantity | RATE low | RATE high |
|---|---|---|
| Reference fref | 125 MHz | 100 MHz |
| N | 32 | 40 |
| Feedback divider after D2 (1.0 GHz) | ÷8, prescaler at ÷4 | ÷10, prescaler at ÷5 |
| FB | 125 MHz | 100 MHz |
| REF62, FB62 | 62.5 MHz | 50 MHz |
| Pump unit current | 1.3 times a copy of VDD/R (20/8 reference stack) | 1.25 times the RATE-low unit (16/8 reference stack) |
| Pump current Icp | IU·(12 + TRIM) | 1.25·IU·(12 + TRIM) |
| GAIN (section 7) | 1444 | 1444 |
| Sampling delay, half a reference period | 4 ns | 5 ns |
| Jitter band | 10 kHz to 62.5 MHz | 10 kHz to 50 MHz |
| Lock time from reset, by design (section 6.1) | 87.74 µs | 109.68 µs |

The model runs the mode on the same block measurements as the 125 MHz
mode, with the pump's currents, detector gain, zero offsets and reset
pulse, its noise and the feedback latency measured with RATE high, and
with the reference and feedback paths' noise taken at 100 MHz. The mode's
rows of section 4.1 come from the runs below.

| Row | Characteristic | Bench, run | Source |
|---|---|---|---|
| `ref100_bandwidth_min`, `ref100_bandwidth_max` | loop bandwidth after trim, lowest and highest over bands | `model`, `model_ref100` | model |
| `ref100_phase_margin` | phase margin after trim, lowest over bands | `model`, `model_ref100` | model |
| `ref100_jitter` | integrated jitter, 10 kHz to 50 MHz (estimate) | `model`, `noise_*` and `model_ref100` | model |
| `ref100_lock_time` | lock time from reset | `model`, `model_ref100` | model |
| `ref100_spur` | reference spur, worse of the lock span's two ends | `spur`, `spur_tone0_ref100` and `spur_tone1_ref100` | transistors |
| `ref100_lock`, `ref100_lock_hold` | settling from the preset, and edge spacing over its last 64 cycles | `loop`, `ref100_settle` | transistor PFD, pump and filter, fitted oscillator |
| `ref100_lock_count` | feedback periods not 40 oscillator periods, ten cycles in lock | `loop`, `ref100_lock` | transistors |

The bandwidth after trim is lower in this mode than with RATE low, because
the pump's charge into the filter grows less than its DC current
(section 5.1). In single-bench runs of bench `model` on the integration
branch, with the prescaler and the pump's mode step (run `model_ref100`,
design failures, section 1), it was 2.501 to 2.734 MHz at tt, 2.355 to
2.623 MHz at ss and 2.235 to 2.511 MHz at ff, against 2.786 to 3.045,
2.501 to 2.804 and 2.666 to 3.004 MHz with RATE low, and 2.051 MHz at
ss, 1.71 V, −40 °C, where no row of the mode is judged. The detector's
gain in those runs (run `pump_gain`, both modes at the RATE-low TRIM and
lock VCTL) was 1.027, 0.952 and 0.891 with RATE high at tt, ss and ff,
against 1.155, 1.039 and 1.088. The lowest bandwidth at ff is therefore
under the 2.3 MHz of row `ref100_bandwidth_min`, which stays open
(section 10).

A hand run of the `spur` bench at tt with the pump's mode step, made
before the prescaler was merged, gave a 100 MHz spur of −56.51 dBc at
V_L + 0.09 V (design failures, section 9).

## 6 Calibration and lock

### 6.1 Sequence

After RST_N is released, and after every new calibration, the logic runs
the sequence below. Every step is a whole number of REF62 cycles, which
last 16 ns with a 125 MHz reference and 20 ns with a 100 MHz reference.
The windows count FB62 edges, one per feedback period, and the oscillator
runs at 4.0 GHz in both modes, so the counts, the thresholds and GAIN are
the same in both. The lock transient from reset is plotted in
`doc/lock_transient.png`.

RATE selects the mode. The logic samples it on every REF62 edge while its
REF62 domain is held in reset, up to the release two REF62 cycles after
RST_N rises, and holds it on RATE_SEL and in STATUS.RATE until the next
reset. A change of RATE while the logic runs has no effect, and a new
calibration started by CTRL.RESTART or by a loss of lock or of REF keeps
the mode.

The steps and their times in the two modes are listed below.

| Step | Action | REF62 cycles | 125 MHz reference | 100 MHz reference |
|---|---|---|---|---|
| Power-up | PD low (high during reset), ladder at V_L, bias and oscillator start | 176 | 2.82 µs | 3.52 µs |
| Band search | four binary steps, each 32 cycles of settling and a 200-cycle count of FB62 edges at V_L, for the lowest band whose count exceeds 400 by BAND_MARGIN | 928 | 14.85 µs | 18.56 µs |
| Trim | 32 cycles of settling and a 1900-cycle count at V_L, 96 and 1900 at V_H, 16 cycles to find the TRIM whose (12 + TRIM)·(COUNT_L − COUNT_H) is nearest GAIN, one to check | 3945 | 63.12 µs | 78.90 µs |
| Close | the ladder at V_H is released as CP_EN rises, and the loop acquires | 176 | 2.82 µs | 3.52 µs |
| Lock detect | LOCK rises once the running FB-minus-REF edge difference has held for 256 cycles | 257 | 4.11 µs | 5.14 µs |
| Total | from the release of RST_N, with the two cycles of the reset synchroniser | 5484 | 87.74 µs | 109.68 µs |

The sequence has a fixed length, so the lock time is the same at every
corner. It is 87.748 µs with a 125 MHz reference at tt and at tt, −40 °C
(bench `model`, run `model_all`, single-bench run of commit 9ed21ad,
model), and 109.685 µs with a 100 MHz reference in the runs of the table
below. The model takes the later of LOCK and the loop's settling,
and the figure holds as long as the loop settles inside the close step,
so that the lock detect sees a loop that no longer slips.

The power-up wait covers the start of the bias and the oscillator, which
takes 0.84 to 1.84 µs from the release of PD (`startup_ns` of bench
`model` at ff and at ss, 1.71 V, −40 °C, whole CI run of commit 0c02d90).
The trim windows are long enough that the smallest count difference, about
55 at ss, keeps the error of two counts within 3.6 % of Icp·|Kvco|.

The settling after the close, with the edge spacing held within 5 ps of
its final value, and the margin left in the close step are given below
(task `calibrate` of `pllmodel` at commit 9ed21ad with its trace, on
the parameters that bench `model` measured in the whole CI run of commit
0c02d90, model). For the 100 MHz mode the same files were run with
`reference_hz` 100e6, `ratio` 40 and the pump's currents scaled by 1.25,
before a pump section measured with RATE high existed, so they leave out
the lower detector gain of that mode (section 5.1). The close starts
80.84 µs after reset with a 125 MHz reference and 101.05 µs with a 100 MHz
reference.

| Corner | Band, TRIM, 125 MHz | Settling, 125 MHz | Margin in 2.82 µs | Band, TRIM, 100 MHz | Settling, 100 MHz | Margin in 3.52 µs |
|---|---|---|---|---|---|---|
| tt | 9, 6 | 1.34 µs | 1.47 µs | 9, 7 | 1.37 µs | 2.15 µs |
| ss | 13, 7 | 1.06 µs | 1.75 µs | 13, 7 | 1.90 µs | 1.62 µs |
| ff | 5, 6 | 0.90 µs | 1.91 µs | 5, 6 | 0.67 µs | 2.85 µs |
| ss, 1.71 V, −40 °C | 12, 6 | 1.65 µs | 1.17 µs | 12, 6 | 0.90 µs | 2.62 µs |

![Lock transient from reset, model](lock_transient.png)

The settling of the loop after the close, on the transistor PFD, pump and
filter around an oscillator and divider fitted at each corner (bench
`loop`, run `settle`), is plotted in `doc/settle_transient.png`.

![Settling after the close, transistors with fitted oscillator](settle_transient.png)

### 6.2 Loss of lock

In lock, the running difference between FB and REF edges is never
cleared, so a cycle slip moves it for good. A change of two counts clears
LOCK and sets the sticky LOSS flag. With CTRL.AUTO set, which is its reset
value, a new calibration starts at once. With AUTO clear, LOCK stays low
until CTRL.RESTART is written.

### 6.3 Loss of reference

A watchdog in the FB62 domain counts FB62 cycles without a REF62 beat.
After 32 such cycles it raises REF_LOST, which clears the LOCK pin at
once, because the REF62 domain stops with REF. REF_LOST falls once REF62
has returned and its domain has seen the loss, which also sets the sticky
REF_LOST flag. A loss during calibration starts the calibration again. A
loss in lock starts a new calibration with CTRL.AUTO set, and with AUTO
clear leaves LOCK low until CTRL.RESTART is written. The APB3 port stops
with REF62, so LOCK and REF_LOST are also pins.

### 6.4 Calibration failure

The calibration stops with LOCK low, STATUS.FAIL set and the ladder
holding V_H in three cases: the chosen band's count at V_L is below the
target of 3800 in 1900 cycles, the count difference between V_L and V_H
is below 16 (a stopped oscillator lets the divider free-run, which gives
no difference), or TRIM saturates. STATUS bits 5 to 7 give the cause. A
write of CTRL.RESTART runs the sequence again.

### 6.5 Overrides

With CTRL.BAND_OVR set, the band search is skipped and BAND_SET is used.
With CTRL.TRIM_OVR set, the trim counts still run and fill COUNT_L and
COUNT_H, TRIM_SET drives the pump, and a saturated trim is not a failure.

### 6.6 Temperature after calibration

A calibration holds lock near the temperature at which it ran. With fast
devices and low passives at 1.89 V, a calibration at 105 °C fails to hold
lock when the die cools to −40 °C, and one at −40 °C reaches 4.0 GHz at
105 °C at the bottom of the pump's range at best. There the band bank's
frequency moves with temperature by more than the calibrated band tunes
beyond the band search's margin. The loss is then handled as in
section 6.2. With slow devices at 1.71 V, the same changes in either
direction keep lock. Write CTRL.RESTART once the die has reached its
operating temperature.

These statements rest on transient runs of the oscillator schematic with
its coil, bias and loads, in which band and TRIM came from the logic at
the first temperature and were held while the temperature moved.

## 7 Registers

The APB3 port runs on REF62 with PADDR[3:0] as a register index, 16-bit
data and no wait states. The registers are listed below.

| Index | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | RW | 0x0001 | [0] AUTO, a loss of lock or of REF starts a new calibration. [1] RESTART, write 1 to run the sequence again. [2] BAND_OVR. [3] TRIM_OVR |
| 1 | BAND_MARGIN | RW | 2 | [7:0] counts above the target of 400 that the search demands |
| 2 | BAND_SET | RW | 8 | [3:0] band used with BAND_OVR |
| 3 | TRIM_SET | RW | 8 | [3:0] trim used with TRIM_OVR |
| 4 | STATUS | R, W1C | 0 or 0x0100 | [0] LOCK, [1] DONE, [2] FAIL, [3] LOSS (sticky), [4] REF_LOST (sticky), [5] failed on the V_L count, [6] failed on the count difference, [7] failed on TRIM saturation, [8] RATE, the mode held from reset (read-only) |
| 5 | BAND | R | 7 | [3:0] band driven to the oscillator |
| 6 | TRIM | R | 8 | [3:0] trim driven to the pump |
| 7 | COUNT_L | R | 0 | [15:0] count of the 1900-cycle window at V_L |
| 8 | COUNT_H | R | 0 | [15:0] count of the 1900-cycle window at V_H |
| 9 | GAIN | RW | 1444 | [15:0] Icp·\|Kvco\| constant in counts and pump units |

GAIN's reset value is the design's Icp·|Kvco| over the detector's measured
gain near lock, in counts of the 1900-cycle windows, which puts the trimmed
crossover near 2.92 MHz. It is the same in both modes, because the pump's
mode step supplies the 1.25 times higher current that N = 40 asks for.

## 8 Jitter and phase noise

Jitter and phase noise are estimates. The oscillator's impulse
sensitivity comes from charge kicks in one transient against an unkicked
run, the sources' densities from `.noise` at bias points along the cycle,
and the model shapes each source by its closed-loop transfer. The estimate
by source at each corner, at the codes of its calibration, is given below
in ps rms from 10 kHz to 62.5 MHz (bench `model`, runs `noise_*` and
`model_all`, model).

<!-- jitter: begin -->

This table is generated by `doc/characteristics.py` from the whole CI run of commit c9e5cd8, bench `model`, runs `noise_*` and `model_all`, model, an estimate.

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| Oscillator, its tail and bias | 0.6496 | 0.3712 | 1.0322 | ps |
| Pump and bias | 0.1447 | 0.2104 | 0.1105 | ps |
| Filter resistor | 0.0623 | 0.0838 | 0.0496 | ps |
| Reference input and PFD | 0.0557 | 0.0728 | 0.0610 | ps |
| Divider, converter, TSPC ÷8 and PFD | 0.1120 | 0.1499 | 0.1256 | ps |
| First ÷2, converters and spine buffers | 0.0332 | 0.0558 | 0.0234 | ps |
| Total, root sum of squares | 0.6809 | 0.4690 | 1.0489 | ps |

<!-- jitter: end -->

The oscillator is over its budget of 0.35 ps at every corner, by a little
at ss and most at ff. The excess is
flicker noise of the oscillator's tail mirror and of the bias, which the
50:1 mirror multiplies and the tail's pushing of the frequency turns into
phase noise up to several MHz. A lower corner on the tail's gate filter
would remove most of it, and it is not built. The reference and feedback
paths together stay within their budget of 0.45 ps, at most 0.166 ps (ss,
root sum of squares of their two rows). The feedback path's share grew
fourfold at tt and ss when the benches moved to the extracted divider,
whose wire slows the edges of its stages, and the stage that carries it
has not been traced. The phase generator's own added jitter, from the
divider's first stage to the far end of the spine, is given in section
4.2.

The table and the plot are those of the 125 MHz mode. With RATE high the
estimate runs from 10 kHz to 50 MHz, with the pump's noise measured with
RATE high and the reference and feedback paths at 100 MHz, whose noise
reaches the output N² times. It is row `ref100_jitter` of section 4.1
(run `model_ref100`, which also writes the mode's spectrum).

![Phase noise by source, estimate](phase_noise.png)

## 9 Layout

The 1:4 divider is drawn in Magic from the kit's device generators by
`layout/quaddiv.tcl` and covers 14064 um² (86.28 by 163.00 um). Every net
is written in the script's own tables, with the true nets left of the axis
and their complements mirrored on the right, and each latch sits beside
its own half of the clock buffer, so no clock wire crosses a row. In the
whole CI run of commit 0c02d90 (`signoff/quaddiv.toml`) it had no DRC
error in Magic's full rules and the kit's KLayout deck, and its extraction
matched the schematic. The divider's layout is unchanged since commit
8b69dbd, whose run gave the same capacitances. The
`window` bench prints the total capacitance of each matched pair in the
cells that the run simulated, given below in fF from that run.

| Pair | True | Complement | Mismatch |
|---|---|---|---|
| I, IB | 25.691 | 25.597 | 0.37 % |
| Q, QB | 25.800 | 26.090 | 1.12 % |
| clockm, clocks | 24.661 | 24.281 | 1.57 % |
| clock2m, clock2s | 15.856 | 15.856 | 0.00 % |

Each phase couples to the two phases in quadrature with it within 0.11 fF
(I to Q 1.250 and to QB 1.351 fF, IB to Q 1.294 and to QB 1.362 fF), and
each clock couples to the other latch's phases by at most 0.12 fF, read
from the same extraction. The other analog blocks are not drawn, and the
logic's layout comes from the flow of section 4.3.

![Divider layout](quaddiv_layout.png)

## 10 Verification and open items

Every figure of this datasheet comes from the benches of the sign-off
configurations `signoff/yerquadpll.toml` and `signoff/quaddiv.toml`. The
tables of section 4 and the loop's values of sections 5 and 6 come from
the whole CI run of commit 0c02d90 on a clean clone, in which
`signoff/quaddiv.toml` ended in SIGNOFF PASS and `signoff/yerquadpll.toml`
in SIGNOFF OPEN, with 37 of its 50 rows met, every row that failed on the
pending list and every planted fault caught. The whole CI run of commit
bc7e15a, before the locked rows of the cold crossing, the 100 MHz mode and
the duty-cycle corrector, ended in SIGNOFF PASS for both. A figure from
another run names it. The benches, their runs and their CPU time are
listed in the README. Jitter and phase noise are estimates, and no figure
here is read off a noiseless transient as random jitter.

The items below are open. Each stands in the pending list that CI prints.

| Item | State | Best figure |
|---|---|---|
| Static phase error after trim (stretch row, at most 20 ps) | unmet at every corner. On the rebuilt pump the zero lies early at the span's bottom and late at its top (section 5.1). Its spread over the span grew with wider source switches, and the varactor branch that takes the oscillator's ripple off VCTL is not built (below) | 52.25 to 79.09 ps at V_L + 0.09 V and 23.48 to 32.67 ps at V_L + 0.60 V over tt, ss and ff (bench `spur`, runs `spur_tone0` and `spur_tone1`, whole CI run of commit 0c02d90) |
| Varactor branch (the varactors' node behind a series resistor, no capacitor) | not built. During a pump pulse only C2 holds VCTL whatever the series resistor, so the detector's gain into the filter falls (0.888 to 0.655 at tt with 13 kOhm), and the branch adds a pole in the oscillator's control path (near 34 MHz at 13 kOhm). The model carries that pole as a term, zero while the branch is not built. The wells' n-well diode is on VCTL | 3 kOhm variant at tt on the filter of 35 kOhm and 6.4 pF: static phase 14.21 ps, agreement 19.50 %, phase margin 50.53° (benches `spur`, `model` and `loop` at tt on that variant, not kept) |
| 100 MHz reference mode (rows `ref100_*`) | built: the prescaler, the pump's mode step, RATE in the logic and the mode's runs in benches `model`, `spur` and `loop` (section 5.5). The lowest bandwidth after trim at ff is under its row, because with RATE high the pump's charge into the filter grows less than its 1.25 times DC step (section 5.1). The cause of that loss is not traced, and no fix is built. In the single-bench runs on the integration branch the mode's other rows were run at tt only | `ref100_bandwidth_min` 2.235 MHz at ff against at least 2.3 MHz (bench `model`, run `model_ref100`, single-bench run on the integration branch, model) |
| Duty-cycle corrector (rows `dcc_*`) | not built | none |
| Drawn oscillator core (`signoff/vco.toml`, row `bank_cover`) | not drawn; every bench simulates the core's schematic with estimated wire loads | none |

The lowest bandwidth after trim at ss, 1.71 V, −40 °C (row
`bandwidth_min_cold`) is no longer open. With the presets at 0.3 and
0.7 VDD the trim read the secant of a tuning curve whose lowest varactor
step had its foot inside the lock span, and the row read 1.661 MHz (whole
CI run of commit 8b69dbd). At 0.4 and 0.8 VDD the span lies above that
foot, the tangent in band 11 at the crossing is within 5.38 % of the
secant (bench `vco` at ss, −40 °C, commit d7b320d), and the row reads
2.537 MHz, with the highest bandwidth at 3.285 MHz and 60.25° of margin
(bench `model`, run `model_all`, whole CI run of commit 0c02d90, model).

Two targets that the lock span sets for the pump, and that no row of the
specification holds, are also unmet. The source must hold its current up
to 1.528 V at ss (section 5.1) and reaches 1.505 V there (bench `model`,
run `pump`, whole CI run of commit 0c02d90). The static phase at the
span's bottom is 52.25 to 79.09 ps against the 40 ps aimed for.

The following were not checked: electromigration on the supplies, antenna
rules of the drawn divider, the flow's own layout versus schematic
(which fails as installed), a KLayout or Magic DRC of the logic (the
flow stops at its routed database and writes no GDS), beyond the router's
own check, mismatch of the spine figures of section 4.2, and a change of
temperature after calibration in any bench (section 6.6). Only the
divider is drawn. The other analog blocks are simulated as schematics
with estimated wire loads, and the coil is a pi model with a Q of 10.
