# yerquadpll

yerquadpll is a 4.0 GHz integer-N charge-pump PLL with a quadrature phase
generator on SKY130, the clock IP of a PHY base die. It multiplies a 125 MHz
reference by 32 in an LC oscillator and hands four 2.0 GHz phases (I, IB, Q,
QB) to the PHY clock spine. It runs from 1.8 V ±5 % over −40 to 105 °C.
Every analog block is a hand-written SPICE subcircuit on the kit's devices,
the 1:4 divider is also drawn in Magic and simulated from its extraction,
the control logic is SystemVerilog, and an event-driven C++ model of the
loop runs around the Verilated logic.

```
 REF 125 MHz ─┬─► pfd ─UP/DN─► cp ─► VCTL ─► vco + coil 4.0 GHz ─► quaddiv ─I,IB,Q,QB 2 GHz─► cml2cmos x4 ─► spinebuf x4 ─► spine
              │    ▲            ▲ TRIM   │ lpf    ▲ BAND               │ D2 1 GHz
              │    │            │        │ ladder │                    ▼
              │    └── FB 125 MHz ◄── tspc_div2 x3 ◄──────────── cml2cmos
              ▼                    │
        tspc_div2 ─► REF62         └─► (inverted FB) tspc_div2 ─► FB62
                                              │
        pll_ctrl (62.5 MHz): PD, BAND, TRIM, PRESET_EN, PRESET_SEL, CP_EN, LOCK, REF_LOST, APB3
                      bias: beta multiplier and VDD/R currents for every block
```

## 1 Results

The table gives every row of the specification with its worst figure over
the tt (1.80 V, 27 °C), ss (1.71 V, 105 °C, passives high) and ff (1.89 V,
−40 °C, passives low) corners, from one whole `signoff run` of this tree on
a clean clone. The divider is simulated from the capacitance extraction
of its layout in every bench, and every other block is its schematic with
estimated wire loads, so the source "schematic, divider extracted" marks
a transistor figure. A model figure comes from `pllmodel` on the
parameters that the same bench measured on those blocks at that corner.

| Row | Limit | Worst | Corner | Bench, run | Source |
|---|---|---|---|---|---|
| Bandwidth after trim, lowest over bands | at least 2.3 MHz | 2.891 MHz | ss | `model`, `model_all` | model |
| Bandwidth after trim, highest over bands | at most 3.7 MHz | 3.357 MHz | ff | `model`, `model_all` | model |
| Phase margin after trim, lowest over bands | at least 50° | 56.15° | ff | `model`, `model_all` | model |
| Bank's lowest frequency in the control window | at most 3.90 GHz | 3.8185 GHz | ff | `vco`, `vco_bank` | schematic, divider extracted |
| Bank's highest frequency in the control window | at least 4.10 GHz | 4.1374 GHz | ss | `vco`, `vco_bank` | schematic, divider extracted |
| Least overlap of adjacent bands | at least 30 % of a step | 66.8 % | ss | `vco`, `vco_bank` | schematic, divider extracted |
| Divider window, floor | at most 3.4 GHz | 2.6 GHz (sweep's end) | every corner | `divider`, `sweep` | schematic, divider extracted |
| Divider window, ceiling | at least 4.6 GHz | 5.4 GHz (sweep's end) | every corner | `divider`, `sweep` | schematic, divider extracted |
| Quadrature spacing error, 30 mismatch samples | at most 4° | 3.198° | tt, sample 27 | `phases` | schematic, divider extracted |
| Duty-cycle error, 30 mismatch samples | at most 3 % | 1.324 % | tt, sample 5 | `phases` | schematic, divider extracted |
| Integrated jitter, 10 kHz to 62.5 MHz (estimate) | at most 1.5 ps | 0.9595 ps | ff | `model`, `noise_*` and `model_all` | model |
| Reference spur | at most −45 dBc | −53.3 dBc | ss | `spur`, `spur_tone0/1` | schematic, divider extracted |
| Lock time from reset | at most 120 µs | 95.41 µs | every corner | `model`, `model_all` | model |
| Power in lock, tt | at most 40 mW | 24.84 mW | tt | `loop`, `step` | schematic, divider extracted |
| Settling from the preset, tt | at most 2000 ns | 492.1 ns | tt | `loop`, `settle` | schematic, fitted oscillator |
| Settling from the preset | at most 2000 ns | 900.1 ns | ss | `loop`, `settle` | schematic, fitted oscillator |
| Edge spacing peak to peak, last 64 cycles | at most 10 ps | 7.71 ps | ss | `loop`, `settle` | schematic, fitted oscillator |
| Feedback periods not 32 oscillator periods | 0 | 0 | every corner | `loop`, `step` | schematic, divider extracted |
| VCTL correction over the model's, FB late | 0.5 to 2.0 | 1.057 to 1.119 | tt, ss | `loop`, `step` and `model_step` | schematic, divider extracted, and model |
| Model against transistors, phase step | at most 20 % | 16.28 % | tt | `loop`, `step` and `model_step` | schematic, divider extracted, and model |
| Drawn divider alone, miscounts from 3.4 to 4.6 GHz | 0 | 0 | every corner | `window` of `signoff/quaddiv.toml` | extracted |
| Logic bench failures | 0 | 0 | | `logic`, `logic_bench` | logic with the model |
| Unknown outputs after reset | 0 | 0 | | `logic`, Icarus reset test | logic |
| Flow rows (routing, four slacks) | | not measured | | the flow is not built | |
| Stretch: jitter at tt (estimate) | at most 1.2 ps | 0.763 ps | tt | `model` | model |
| Stretch: static phase error | at most 20 ps | 40.83 ps, unmet | tt | `spur`, `spur_tone0` | schematic, divider extracted |

The extracted divider divided at every point of its 2.6 to 5.4 GHz sweep
at every corner, so its window reaches past both ends, and alone it
divided at every point from 3.4 to 4.6 GHz at every corner (deck `window`).
The `spur` bench changed after that run. Its tone runs had taken the net
charge of one 8 ns cycle with the oscillator free-running, so the
oscillator's 8 GHz ripple on VCTL slid under the window and one cycle's
charge depended on where the ripple happened to be. The tone runs now put
REF and FB at a 32nd of the oscillator's own rate, as in lock, at four
phases of the ripple, and the static phase is the worst phase's zero. The
bench alone (`signoff sim signoff/yerquadpll.toml spur`, commit 76b2b2c,
schematic, divider extracted) gives the figures below.

| Corner | Static phase, worst phase | Mean of the phases, low and high end | Reference spur |
|---|---|---|---|
| tt | 42.42 ps | −15.58 and 15.69 ps | −60.46 dBc |
| ss | 32.17 ps | −10.29 and 0.30 ps | −60.75 dBc |
| ff | 31.17 ps | −11.00 and 21.36 ps | −59.11 dBc |

The stretch row of static phase error is missed at every corner. The
static phase moves with the phase at which the ripple meets the pump's
switching edges, which the divider's delay sets in lock, from −42.42 to
1.91 ps at the low end of the span at tt. Three changes to the pump did
not mend it (design failures, section 4). Stretch rows gate nothing.

The codes that the logic's own calibration picks on the model are band 9,
TRIM 7 at tt, band 13, TRIM 7 at ss and band 5, TRIM 7 at ff (runs
`model_calibrate`), and the `loop` bench uses them in every run (DR-20).
The detector gain near lock is 1.169 at tt and 1.182 at ss and ff (run
`pump_gain`). The oscillator's smallest swing a side is 0.415, 0.338 and
0.490 V (run `vco_bank`), and the margins of the bank's ends are 81 MHz
(ff, low end) and 37 MHz (ss, high end). The jitter estimate by source and
corner, and the phase-noise method, are in section 5.

The drawn divider covers 10277 um² (82.0 by 125.3 um, `signoff run
signoff/quaddiv.toml`) and carries 18.4 to 20.7 fF of wire on each phase
in Magic's extraction of the same commit (`signoff extract`).
Against the last whole run with its schematic and estimated wire loads
(commit 30786d2), the worst quadrature error moved from 2.803 to 3.198°,
the worst duty-cycle error from 1.38 to 1.324 %, the bank's high end at ss
from 4.1689 to 4.1374 GHz, power from 24.52 to 24.84 mW, the worst
agreement with the model from 18.72 to 16.28 %, and settling at ss from
628.1 to 900.1 ns with its edge spacing from 1.03 to 7.71 ps. The settling
run at ss ends on a slow tail towards the static phase error, which still
falls by about 9 ps over the last 64 cycles. The jitter estimate rose from
0.666 to 0.763 ps at tt and from 0.457 to 0.742 ps at ss, most of it in the
feedback path (0.423 and 0.607 ps, from 0.108 and 0.134 ps), whose divider
stages now switch with the extraction's slower edges. The stage that
carries most of it has not been traced.

The plots below are written by `doc/plots.py` (`make plots`) from the spec
folder of a sign-off run. The ones in the tree come from the run of
aab2910. Their lock trace and phase-noise table were written by
`pllmodel all` on that run's own `params.json`, with the same printed
figures, because the run predates the options that write them.

| Plot | Contents | Bench, runs | Source |
|---|---|---|---|
| `doc/tuning.png` | every band at the presets and mid-supply, and the calibrated band's wide table, at tt, ss and ff | `model`, `osc_table` and `osc_band` | schematic, divider extracted |
| `doc/lock_transient.png` | frequency, BAND, TRIM and VCTL from reset through search, trim, close and lock | `model`, `model_all` | model |
| `doc/settle_transient.png` | edge spacing and VCTL from the close at every corner | `loop`, `settle` | schematic, fitted oscillator |
| `doc/step_response.png` | REF phase step at tt against the model's | `loop`, `step` and `model_step` | schematic, divider extracted, and model |
| `doc/phase_noise.png` | L(f) by source at tt, ss and ff with the jitter of each (estimate) | `model`, `noise_*` and `model_all` | model |
| `doc/quaddiv_layout.png` | the drawn divider | `make layout` | layout |

## 2 Use

The closed loop at the typical corner, with its figures printed:

    make loop

The tests, as CI runs them (the C++ unit tests, then the whole sign-off
and the pending list):

    make test

Both install what they need first (`tools/deps.sh`, as CI does). Other
targets are listed below.

| Command | What it does |
|---|---|
| `make build` | builds the measurement library, the Verilated logic, `pllmodel`, `logic_bench` and the unit tests |
| `make layout` | draws the divider with `layout/quaddiv.tcl` into `build/layout/quaddiv.gds` and writes its compacted extraction `build/layout/quaddiv.spice` |
| `make layout-png` | writes `doc/quaddiv_layout.png` from the GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make plots SPEC=build/signoff/yerquadpll/spec` | writes the datasheet's plots from the spec folder of a sign-off run, the layout picture included |
| `make characteristics SPEC=build/signoff/yerquadpll/spec` | rewrites the electrical characteristics of `doc/datasheet.md` from the same folder |
| `make unit` | runs the GoogleTest unit tests of the measurement code and the model |
| `make logic` | runs the Icarus reset test and the logic bench |
| `make bench BLOCK=vco CORNER=ss` | runs one block deck of `benches/` at one corner or crossing |
| `make crossings` | runs every block deck at the four crossings of `doc/crossings.md` |
| `make divider-crossings` | runs the `divider` bench at the four crossings |
| `make noise CORNER=tt CODES="9 11 0.5539"` | writes the noise section of one corner into `tests/cases` |
| `signoff sim signoff/yerquadpll.toml BENCH --corner ss` | runs one sign-off bench at one corner |
| `signoff sim signoff/quaddiv.toml window --corner ss` | runs the drawn divider's window deck at one corner |

## 3 Sign-off

The project needs the `signoff` command, with ngspice 45, the SKY130 kit
under `$PDK_ROOT`, Magic, Netgen and KLayout, Verilator, Icarus Verilog,
g++ with GoogleTest and nlohmann-json, Python 3 with NumPy, and GNU make.
`make test` runs `signoff run` on both configurations. `signoff/quaddiv.toml`
(kind analog) judges the drawn divider alone: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match, the capacitance
extraction, and the window row at tt, ss and ff on that extraction.
`signoff/yerquadpll.toml` judges every row of the specification at the
tt, ss and ff corners, with 30 fixed-seed mismatch samples at tt for the
phase rows, and simulates the divider from the same extraction in every
bench. Each run's last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list `signoff/pending`, which CI prints after the verdicts.

Magic writes every finger of a transistor as its own instance and keeps
the dummies, which made a run of the divider 1.7 times as long with no
change in its edges (a hand run of the window deck's circuit, 8 ns at
4 GHz on the extraction of layout f1bbb0a: 13.7 s against 8.2 s
compacted). `layout/compact.py` therefore merges the fingers and
drops the dummies of the extraction that `signoff extract` writes, and
both configurations simulate the result (`extracted`), which sign-off
matches against the schematic and holds to Magic's capacitance.

The benches are command benches that read the corner's models and the
blocks from sign-off and share no results. Each prints the CPU seconds of
every ngspice run it makes.

| Bench | Blocks | Runs | Rows |
|---|---|---|---|
| `vco` | bias, vco, quaddiv, cml2cmos, cp, lpf | `vco_probe`, `vco_bank` (16 bands at V_L and V_H), `vco_span` | bank_low, bank_high, band_overlap |
| `divider` | bias, vco, quaddiv, cml2cmos, tspc_div2 | `swing` (smallest band swing), `sweep` (2.6 to 5.4 GHz and the free run) | divider_floor, divider_ceiling |
| `phases` | bias, quaddiv, cml2cmos, spinebuf | one run a mismatch sample | quadrature, duty_cycle |
| `spur` | bias, pfd, cp, lpf, vco, quaddiv | `spur_vco`, `spur_search0/1`, `spur_tone0/1` | ref_spur, static_phase |
| `model` | every block | characterisation, `model_calibrate`, `noise_*`, `model_all` | bandwidth_min, bandwidth_max, phase_margin, jitter, jitter_typ, lock_time |
| `loop` | every block | characterisation, `settle_open`, `settle`, `step_open`, `step`, `model_step` | lock_typ, lock, lock_hold, lock_count, lock_sign, power, model_agreement |
| `logic` | none | Icarus reset test, `logic_bench` | logic_reset, logic_bench |
| `window` (`signoff/quaddiv.toml`, a plain deck) | quaddiv, with bias, converters and the first TSPC stage read from `spice/` | 3.4 to 4.6 GHz in 0.2 GHz steps at 0.336 V a side | divider_window |

The settling run and the model's agreement run take the forms below,
because a whole-transistor time step costs 9 to 13 ms (`ms_per_step`) and a
1.5 us whole-transistor settling run would take about 50 minutes a corner.

| Run | Form |
|---|---|
| `settle` | transistor bias, PFD, pump and filter around a behavioural oscillator and /32 fitted to this corner's runs `osc_table`, `osc_band` and `osc_cap`; the ladder holds VCTL at V_H until the close and is released as CP_EN rises, with REF leading by 0.5 ns (DR-14); 1.4 us from the close at TMAX 40 ps |
| `step_open`, `step` | the whole PLL on transistors with its spine loads, started in lock at the table's 4.000 GHz VCTL, REF 200 ps early from the close; 300 ns at TMAX 5 ps. Its first ten reference cycles give the count, the power and the correction with FB late |
| `model_step` | `pllmodel step` from the C1 plate voltage at the close, with the calibrated band's table shifted by the whole PLL's measured frequency offset (0.32, −0.10 and 0.92 MHz at tt, ss and ff) |

Every run prints the VCTL range it visited and fails if it leaves its
oscillator table (DR-16), and every deck that feeds the model and every
whole-PLL run uses TMAX of one fiftieth of the oscillator period (DR-7).

Four planted faults in `tests/faults/` check that the checks catch a
designer's slip. Each is a patch that sign-off applies to a copy of the
project.

| Fault | Slip | Configuration | Must fail |
|---|---|---|---|
| `pump_trim_weights` | the trim bits wired to the wrong pump legs (TRIM3 to the 1-unit leg) | `yerquadpll` | bandwidth_min (model) |
| `slave_switch_bias` | the first stage's slave switch on the second stage's bias, in schematic and layout alike | `yerquadpll` | quadrature |
| `band_search_reversed` | the band search's count comparison the wrong way round | `yerquadpll` | logic_bench |
| `slave_load_clock` | the slave latch's load gates drawn onto the master's clock wire | `quaddiv` | lvs |

The CPU seconds of one core that each bench printed in the whole
`signoff run` behind section 1 are given below (8 cores; the ngspice runs
and the model, as each bench counts them).

| Bench | tt | ss | ff | In all |
|---|---|---|---|---|
| `vco` | 245 | 259 | 264 | 12.8 min |
| `divider` | 132 | 128 | 123 | 6.4 min |
| `spur` | 179 | 156 | 207 | 9.0 min |
| `model` | 377 | 347 | 484 | 20.1 min |
| `loop` | 1205 | 1166 | 1308 | 61.3 min |
| `phases`, 30 samples at tt | 558 | | | 9.3 min |
| `logic` | 5 | | | 0.1 min |
| `window` (`signoff/quaddiv.toml`) | 61 | 54 | 51 | 2.8 min |
| Faults: `pump_trim_weights` (bench `model` at three corners) | | | | 18.1 min |
| Faults: `slave_switch_bias` (bench `phases`, 30 samples) | | | | 8.4 min |
| Faults: `band_search_reversed` (bench `logic`) | | | | 0.1 min |
| Faults: `slave_load_clock` (the divider's match, no simulation) | | | | 0 min |
| Total | | | | 148.4 min |

The simulations of the whole run took 148.4 CPU-minutes, within the 180
that the project allows, and the build, the layout and the sign-off
checks of the drawn divider add about 3 minutes. CI took 2609 s of wall
time on 8 cores (`signoff run` about 80 s for the divider, then 1669 s for the
rows and 741 s for the faults of the PLL). It was not run on 2 cores,
where about 80 minutes are expected. A whole-PLL step (run `step`) took
604, 584 and 649 s at tt, ss and ff, or 9.0 to 10.0 ms a time step, no
more than with the schematic divider. A later whole run of commit aab2910,
with the same row figures, counted 161.0 CPU-minutes (faults 32.3) and
2866 s of wall time. CPU seconds depend on the load: an earlier whole
run of the same benches, with the noise section also in the `loop` bench
and longer settling and step runs, counted 188.8 CPU-minutes.

The `spur` bench's lock-rate tone runs (commit 76b2b2c) counted 329, 332
and 348 s alone at tt, ss and ff, 7.8 CPU-minutes more over the three
corners than in the run above, and its time limit is 15 minutes.

## 4 Control logic

`rtl/pll_ctrl.sv` runs on REF62 and counts FB62 on both edges in its own
domain with Gray counters sampled through two flops. After reset it holds
PD for 256 REF62 cycles, searches the lowest band whose 200-cycle count at
V_L exceeds 400 by BAND_MARGIN, counts 2000 cycles at V_L and at V_H, and
picks the TRIM whose (12 + TRIM)·(COUNT_L − COUNT_H) is nearest GAIN. It
then releases the ladder at V_H as CP_EN rises, and asserts LOCK once the
running FB-minus-REF edge difference has held for 256 cycles. A change of
two counts is a loss of lock, which sets a sticky flag and, with AUTO set,
starts a new calibration. A REF watchdog in the FB62 domain clears LOCK and
sets REF_LOST when REF62 stops. The calibration fails, with LOCK low and
the ladder holding V_H, when the chosen band's V_L count is below the
target, when the count difference is below 16, or when TRIM saturates.

The APB3 port runs on REF62 with paddr[3:0] as a register index, 16-bit
data and no wait states. PSLVERR is raised on an unmapped index and on a
write to a read-only register. The registers are listed below.

| Index | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | RW | 0x0001 | [0] AUTO, a loss of lock or of REF starts a new calibration. [1] RESTART, write 1 to run the sequence again. [2] BAND_OVR. [3] TRIM_OVR |
| 1 | BAND_MARGIN | RW | 2 | [7:0] counts above the target of 400 that the search demands |
| 2 | BAND_SET | RW | 8 | [3:0] band used with BAND_OVR |
| 3 | TRIM_SET | RW | 8 | [3:0] trim used with TRIM_OVR |
| 4 | STATUS | R, W1C | 0 | [0] LOCK, [1] DONE, [2] FAIL, [3] LOSS (sticky), [4] REF_LOST (sticky), [5] failed on the V_L count, [6] failed on the count difference, [7] failed on TRIM saturation |
| 5 | BAND | R | 7 | [3:0] band driven to the oscillator |
| 6 | TRIM | R | 8 | [3:0] trim driven to the pump |
| 7 | COUNT_L | R | 0 | [15:0] count of the 2000-cycle window at V_L |
| 8 | COUNT_H | R | 0 | [15:0] count of the 2000-cycle window at V_H |
| 9 | GAIN | RW | 1520 | [15:0] Icp·\|Kvco\| constant in counts and pump units |

GAIN's reset value is the design's Icp·|Kvco| divided by the detector's
measured gain near lock (1.17 at tt and 1.18 at ss and ff, design review
DR-23), so the trimmed crossover sits near 2.92 MHz.

## 5 Loop model

`build/bin/pllmodel PARAMS.json TASK` reads one parameter file a corner,
written by the characterisation of `benches/loop.py`, and prints its
figures as `name = value`. The model advances from edge to edge of REF,
FB, REF62 and FB62, the PFD's resets and the logic's outputs. Between
events it solves the filter in closed form, integrates the oscillator's
phase exactly through the measured f(BAND, VCTL) table, takes the pump's
measured UP and DN currents at each TRIM with its detector gain, stops the
pump at its measured compliance, and replaces the divider by its
free-running rate outside its measured window. A VCTL outside the band's
table stops a run with an error. The linear part gives the crossover,
phase margin and the closed-loop transfer of each noise source.

| Task | Prints |
|---|---|
| `calibrate` | BAND, TRIM, COUNT_L, COUNT_H, lock_us and the VCTL range, from the logic's own sequence |
| `margins` | bw_min_mhz, bw_max_mhz, pm_min_deg, and a line a band at the centre and ends of the lock span |
| `jitter` | jitter_ps and a line a source, an estimate from device noise and simulated sensitivities |
| `step` | the response to a REF phase step started in lock, and the VCTL change over ten cycles |
| `all` | calibrate, margins and jitter |

Two options write records for the datasheet's plots, and the `model` bench
asks for both in run `model_all`, so that they stay in its run folder.
`--trace lock_trace.txt` holds VCTL, the oscillator frequency, the codes
and LOCK of the calibration from reset, a row at the first event after
every 20 ns and at every change of a code. `--spectrum phase_noise.txt`
holds L(f) of each source at the output and their sum, 20 points a decade
over the jitter band, from the same densities that the jitter integrates.

Jitter is an estimate. ngspice has no periodic noise analysis and its
transients are noiseless, so `benches/noise.py` takes the oscillator's
impulse sensitivity from charge kicks in one transient against an unkicked
run, and the sources' densities from `.noise` at bias points along the
cycle, and the model shapes each source by its closed-loop transfer.

The estimate by source at each corner, at the codes of its calibration
(bench `model`, run `model_all`), is given below in ps rms from 10 kHz to
62.5 MHz.

| Source | tt | ss | ff |
|---|---|---|---|
| Oscillator, its tail and bias | 0.605 | 0.341 | 0.937 |
| Pump and bias | 0.167 | 0.223 | 0.120 |
| Filter resistor | 0.070 | 0.088 | 0.053 |
| Reference input and PFD | 0.059 | 0.078 | 0.067 |
| Divider, converter, TSPC /8 and PFD | 0.423 | 0.607 | 0.145 |
| First /2, converters and spine buffers | 0.031 | 0.050 | 0.023 |
| Total, root sum of squares | 0.763 | 0.742 | 0.960 |

The oscillator is over its budget of 0.35 ps at tt and ff. The excess is
flicker noise of the oscillator's tail mirror and of the bias, which the
50:1 mirror multiplies and the tail's pushing of the frequency turns into
phase noise up to several MHz. A lower corner on the tail's gate filter
would remove most of it; it is not built.

The reference and feedback paths together are over their budget of
0.45 ps at ss (0.612 ps), and within it at tt (0.427 ps) and ff
(0.160 ps). The feedback path's share grew fourfold at tt and ss when the
benches moved to the extracted divider, whose wire slows the edges of its
four stages; which stage carries it has not been traced.

## 6 Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | findings against the plan and the first loop, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/crossings.md` | block benches at the crossings of the specification's ranges |
| `signoff/pending` | rows, cells and faults not yet met or built |
| `doc/plots.py` | writes the plots from the spec folder of a sign-off run |
| `doc/characteristics.py` | writes the electrical characteristics table of `doc/datasheet.md` from the same folder |
| `doc/layout_png.py` | writes `doc/quaddiv_layout.png`, the drawn divider, from the GDS of `make layout` |

## 7 Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, `pll.spice` top level, `coil.spice` |
| `layout/` | the divider's Magic script and the extraction's compaction |
| `rtl/`, `tb/` | control logic and its Icarus reset test |
| `model/measure/` | C++ measurement library and its C interface (`build/lib/libpllmeasure.so`) |
| `model/loop/`, `model/main.cpp`, `model/linear.*`, `model/noise.*` | loop model, `pllmodel`, linear part and jitter |
| `model/logic_bench.cpp` | self-checking logic bench around the model |
| `model/tests/` | GoogleTest tests of the measurement code and the model |
| `benches/` | block decks, command benches, `measure.py` (the library's binding), corner headers |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/cases/`, `tests/faults/` | the project's own test inputs, planted fault patches |
| `tools/` | the install step shared by CI and the Makefile |
| `doc/` | design review, failure notes, crossings, plots |
