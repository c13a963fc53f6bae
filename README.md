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
              │    └── FB 125 MHz ◄── tspc_div45, tspc_div2 ◄─── cml2cmos
              ▼                    │
        tspc_div2 ─► REF62         └─► (inverted FB) tspc_div2 ─► FB62
                                              │
        pll_ctrl (62.5 MHz): PD, BAND, TRIM, PRESET_EN, PRESET_SEL, CP_EN, LOCK, REF_LOST, APB3
                      bias: beta multiplier and VDD/R currents for every block
```

## 1 Results

The datasheet `doc/datasheet.md` gives every figure with its least,
typical and greatest value over the corners, the run that made it and its
source, with the pins, registers, calibration sequence and plots. The
short table below gives the worst figure of each row of the specification
over the tt (1.80 V, 27 °C), ss (1.71 V, 105 °C, passives high) and ff
(1.89 V, −40 °C, passives low) corners and at the crossing of ss with
−40 °C, from the whole CI run of commit c9e5cd8 on a clean clone pinned to
two cores (section 3). A
transistor figure simulates the divider's extraction and every other
block's schematic with estimated wire loads. A model figure comes from
`pllmodel` on the parameters that the same bench measured at that corner.

| Row | Limit | Worst | Corner | Bench, run | Source |
|---|---|---|---|---|---|
| Bandwidth after trim, lowest over bands | at least 2.3 MHz | 2.502 MHz | ss | `model`, `model_all` | model |
| Bandwidth after trim, highest over bands | at most 3.7 MHz | 3.045 MHz | tt | `model`, `model_all` | model |
| Phase margin after trim, lowest over bands | at least 50° | 59.01° | ff | `model`, `model_all` | model |
| Bank's lowest frequency in the control window | at most 3.90 GHz | 3.8126 GHz | ff | `vco`, `vco_bank` | transistors |
| Bank's highest frequency in the control window | at least 4.10 GHz | 4.1414 GHz | ss | `vco`, `vco_bank` | transistors |
| Least overlap of adjacent bands | at least 30 % of a step | 70.7 % | ss | `vco`, `vco_bank` | transistors |
| Divider window, floor and ceiling | 3.4 to 4.6 GHz within | at most 2.6 GHz (the sweep's end) and at least 5.0 GHz | ff and the crossing | `divider`, `sweep` | transistors |
| Drawn divider alone, miscounts from 3.4 to 4.6 GHz | 0 | 0 | every corner and the crossing | `window` of `signoff/quaddiv.toml` | extracted layout |
| Quadrature spacing error, 30 mismatch samples | at most 4° | 3.010° | tt | `phases` | transistors |
| Duty-cycle error, 30 mismatch samples | at most 3 % | 1.226 % | tt | `phases` | transistors |
| Integrated jitter, 10 kHz to 62.5 MHz (estimate) | at most 1.5 ps | 1.0489 ps | ff | `model`, `noise_*` and `model_all` | model |
| Reference spur | at most −45 dBc | −56.38 dBc | ss | `spur`, `spur_tone0/1` | transistors |
| Lock time from reset | at most 120 µs | 87.75 µs | every corner and the crossing | `model`, `model_all` | model |
| Power in lock | at most 40 mW | 25.39 mW | tt | `loop`, `step` | transistors |
| Settling from the preset | at most 2000 ns | 1108.1 ns | ss | `loop`, `settle` | transistor PFD, pump and filter, fitted oscillator |
| Edge spacing peak to peak, last 64 cycles | at most 10 ps | 4.96 ps | ss | `loop`, `settle` | transistor PFD, pump and filter, fitted oscillator |
| Feedback periods not 32 oscillator periods | 0 | 0 | every corner | `loop`, `step` | transistors |
| VCTL correction over the model's, FB late | 0.5 to 2.0 | 1.144 to 1.271 | ff, ss | `loop`, `step` and `model_step` | transistors and model |
| Model against transistors, phase step | at most 20 % | 19.66 % | ss | `loop`, `step` and `model_step` | transistors and model |
| Logic bench failures and unknown outputs after reset | 0 | 0 | | `logic` | RTL |
| Logic's routing violations | 0 | 0 | | `flow` | stock OpenROAD flow |
| Logic's worst slack, slow and fast library corners, 5 % derate | at least 0 ns | 0.1917 ns (hold, fast) | | `flow` | stock OpenROAD flow |
| 100 MHz reference: bandwidth after trim, lowest | at least 2.3 MHz | 2.235 MHz, unmet (2.355 at ss, 2.501 at tt) | ff | `model`, `model_ref100` | model |
| 100 MHz reference: bandwidth after trim, highest | at most 3.7 MHz | 2.734 MHz | tt | `model`, `model_ref100` | model |
| 100 MHz reference: phase margin after trim | at least 50° | 57.25° | ff | `model`, `model_ref100` | model |
| 100 MHz reference: jitter, 10 kHz to 50 MHz (estimate) | at most 1.5 ps | 1.2223 ps | ff | `model`, `noise_*` and `model_ref100` | model |
| 100 MHz reference: lock time from reset | at most 120 µs | 109.69 µs | every corner | `model`, `model_ref100` | model |
| 100 MHz reference: reference spur | at most −45 dBc | −55.12 dBc | ss | `spur`, `spur_tone0/1_ref100` | transistors |
| 100 MHz reference: settling from the preset | at most 2000 ns | 1055.1 ns | ss | `loop`, `ref100_settle` | transistor PFD, pump and filter, fitted oscillator |
| 100 MHz reference: edge spacing peak to peak, last 64 cycles | at most 10 ps | 5.04 ps | ss | `loop`, `ref100_settle` | transistor PFD, pump and filter, fitted oscillator |
| 100 MHz reference: feedback periods not 40 oscillator periods | 0 | 0 | every corner | `loop`, `ref100_lock` | transistors |
| Stretch: jitter at tt (estimate) | at most 1.2 ps | 0.681 ps | tt | `model` | model |
| Stretch: static phase error | at most 20 ps | 70.56 ps, unmet | ss | `spur`, `spur_tone0` | transistors |
| Own stretch row: skew at the spine | at most 5.556 ps | 0.999 ps | ss | `spine`, `spine_tran` | transistors |
| Own stretch row: quadrature, mean plus 3 sigma of 30 samples | at most 4° | 3.672° | tt | `phases` | transistors |
| Own row: quadrature spacing error at the spine, nominal | at most 4° | 0.846° | ss | `spine`, `spine_tran` | transistors |
| Own rows: bandwidth after trim against the loop's budget | 2.36 to 3.48 MHz | 2.786 to 3.045 MHz | tt | `model`, `model_all` | model |
| Cold crossing: bandwidth after trim | 2.3 to 3.7 MHz | 2.485 to 3.250 MHz | ss, −40 °C | `model`, `model_all` | model |
| Cold crossing: phase margin, jitter (estimate) and lock time | as rows 5 and 7 | 60.41°, 0.2889 ps, 87.75 µs | ss, −40 °C | `model`, `model_all` | model |

Every row of the specification that has a bench, except the 100 MHz
mode's lowest bandwidth at ff, is met at the tt, ss and ff corners and at the crossing of ss, 1.71 V and −40 °C, which sign-off
runs for rows 1, 3, 5 and 7 and the divider window. At that crossing the
divider divides from 2.6 to 5.0 GHz (its first-stage loads are LVT
devices). The presets sit at 0.4 and 0.8 VDD, so the loop locks between
V_L + 0.09 V and V_L + 0.60 V (0.45 to 0.75 VDD), on the straight part of
the tuning curve that every corner and the crossing share. With the former
presets at 0.3 and 0.7 VDD the lock span reached the foot of the lowest
varactor step at the crossing, and the lowest bandwidth after trim fell to
1.661 MHz there (whole CI run of commit 8b69dbd, the earlier design). The
model counts the feedback latency, the delay to the pump's switches, the
varactor gates' lag-lead and the pump's zero-charge offset along the lock
span, each measured by the bench at its corner (section 4). Its bandwidths
stand on the detector's gain into the filter as built, 1.155 times the
pump current at tt, with the pump's unit current 1.30 times its former
value and the filter at R 19 kOhm and C1 13.3 pF. Two targets of the pump
for the new span are not reached. Its source holds its current up to
1.505 V at ss against the 1.528 V that the span's top, a 100 K cold drift
and 100 mV ask for, and its static phase at the span's bottom is 52.32 to
70.56 ps over tt, ss and ff against the 40 ps aimed for (section 5.1 of
the datasheet). That drift is the pump's sizing at ss, checked on the
tables of ss, and with fast devices at 1.89 V a cold drift from 105 °C
loses lock (section 6.6 of the datasheet). The compliance is no row of
the specification, and the static phase is judged by the pending stretch
row. The 100 MHz reference mode (RATE high, N = 40) is built with a TSPC ÷4/5
prescaler and one ÷2 after D2, a 1.25 times step of the pump's unit
current and a sequence of 5484 REF62 cycles (109.69 µs at 50 MHz, 87.75 µs
at 62.5 MHz). Its lowest bandwidth after trim at ff is 2.235 MHz against
2.3 MHz, because the pump's charge per picosecond into the filter grows
only 1.03 to 1.15 times with the step (design failures, sections 1 and 4),
and the mode's runs take a whole CI run to 1.168 times the CPU of the main
before it, over the 1.10 allowed. The locked rows of the duty-cycle
corrector have no bench yet, and the oscillator core is not drawn. These
stand in `signoff/pending` with their reasons, with the varactor branch
and the static phase error (section 10 of the datasheet). In the CI run of
c9e5cd8 `signoff/quaddiv.toml` ended in SIGNOFF PASS and
`signoff/yerquadpll.toml` had 45 of its 50 rows met, every failed row
pending, but ended in SIGNOFF FAIL on the prescaler's planted fault, which
stopped its bench instead of failing a row (section 3). The fault has an
own test since. A whole CI run of commit 5f1645b (the fault's own test,
pending reasons and documents after c9e5cd8) on a clean clone, on all
eight cores, CI=true and an empty HOME, exited 0 in 21 min 08 s (81.5
CPU-minutes of user and system time): `signoff/quaddiv.toml` SIGNOFF PASS,
`signoff/yerquadpll.toml` SIGNOFF OPEN with 45 of 50 rows met and every
failed row pending, and all four faults caught.

## 2 Use

The closed loop at the typical corner, with its figures printed:

    make loop

The tests, as CI runs them (the C++ unit tests, then the whole sign-off
and the pending list):

    make test

Both install what they need first (`tools/deps.sh`, as CI does), build
the model and draw the divider, so they work alone on a fresh clone.
`make loop` takes about 10 minutes of one core (557.0 CPU-seconds for the
bench, 10 min 39 s of wall time with the build, on a fresh clone of commit
6b92036 with an empty HOME, exit 0, every loop row at tt met and every
figure as in the whole CI run of 5f1645b). Because `signoff sim` prints
only at the end, it follows the bench's log meanwhile and prints a line
`run NAME` as each ngspice run starts. It then prints the figures and rows
as `signoff sim` gives them. `signoff sim` can end with a non-zero status for rows that
the bench does not print, so `make loop` fails only when the bench itself
fails. Other targets are listed below.

| Command | What it does |
|---|---|
| `make build` | builds the measurement library, the Verilated logic, `pllmodel`, `logic_bench` and the unit tests |
| `make layout` | draws the divider with `layout/quaddiv.tcl` into `build/layout/quaddiv.gds` and writes its compacted extraction `build/layout/quaddiv.spice` |
| `make layout-png` | writes `doc/quaddiv_layout.png` from the GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make plots SPEC=build/signoff/yerquadpll/spec` | writes the datasheet's plots from the spec folder of a sign-off run, the layout picture included |
| `make characteristics SPEC=build/signoff/yerquadpll/spec` | rewrites the electrical characteristics of `doc/datasheet.md` from the same folder |
| `make unit` | runs the GoogleTest unit tests of the measurement code and the model |
| `make logic` | runs the Icarus reset test and the logic bench |
| `make flow` | runs the control logic through the stock OpenROAD flow into `build/flow` and prints the flow's figures |
| `make bench BLOCK=vco CORNER=ss` | runs one block deck of `benches/` at one corner or crossing |
| `make crossings` | runs every block deck at the four crossings of `doc/crossings.md` |
| `make divider-crossings` | runs the `divider` bench at the four crossings |
| `make noise CORNER=tt CODES="9 11 0.5539"` | writes the noise section of one corner into `tests/cases` |
| `signoff sim signoff/yerquadpll.toml BENCH --corner ss` | runs one sign-off bench at one corner |
| `signoff sim signoff/quaddiv.toml window --corner ss` | runs the drawn divider's window deck at one corner |

## 3 Sign-off

The project needs the `signoff` command, with ngspice 45, the SKY130 kit
under `$PDK_ROOT`, Magic, Netgen and KLayout, OpenROAD with Yosys and the
stock flow under `$FLOW_HOME`, Verilator, Icarus Verilog, g++ with
GoogleTest and nlohmann-json, Python 3 with NumPy, and GNU make. The plots
also need Matplotlib.
`make test` runs `signoff run` on both configurations. `signoff/quaddiv.toml`
(kind analog) judges the drawn divider alone: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match, the capacitance
extraction, and the window row at tt, ss and ff on that extraction.
`signoff/yerquadpll.toml` judges every row of the specification at the
tt, ss and ff corners, rows 1, 3, 5 and 7 again at ss with −40 °C, with 30
fixed-seed mismatch samples at tt for the phase rows, and simulates the divider from the same extraction in every
bench. Each run's last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list `signoff/pending`, which CI prints after the verdicts. A release run of
both configurations (`signoff run --release`) on commit bc7e15a ended in
SIGNOFF PASS, before the locked limits gained the rows that are now open.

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
| `divider` | bias, vco, quaddiv, cml2cmos, tspc_div2, tspc_div45 | `swing` (smallest band swing), `sweep` (2.6 to 5.4 GHz, then the clock stopped: the free-running rate or the phases' held levels), `prescaler` (the ÷4/5 and last TSPC stage from 0.25 to 3.5 GHz, dividing by 8 and by 10) | divider_floor, divider_ceiling, divider_floor_cold, divider_ceiling_cold, and the record lines `prescaler_floor_div8_ghz`, `prescaler_ceiling_div8_ghz`, `prescaler_floor_div10_ghz`, `prescaler_ceiling_div10_ghz` and `prescaler_power_uw` |
| `phases` | bias, quaddiv, cml2cmos, spinebuf | one run a mismatch sample | quadrature, duty_cycle, quadrature_3sigma (own stretch row, mean plus three sigma of the same samples) |
| `spur` | bias, pfd, cp, lpf, vco, quaddiv | `spur_vco`, `spur_search0/1`, `spur_tone0/1` (REF and FB at a 32nd of the oscillator, four phases of its ripple on VCTL in one run a step), and in the same sessions with RATE high `spur_search0/1_ref100` and `spur_tone0/1_ref100` (a 40th of the oscillator, one step) | ref_spur, static_phase, ref100_spur |
| `spine` | bias, vco, quaddiv, cml2cmos, spinebuf | `swing`, `spine_tran`, `noise_*` | quadrature_nominal (own row), spine_skew (own stretch row), and the datasheet's spine figures |
| `model` | every block | characterisation (below) with the 100 MHz mode's pump, detector, latency and pump noise in the same sessions, `model_calibrate`, `noise_*`, `model_all`, `model_ref100` | bandwidth_min, bandwidth_max, phase_margin, jitter, jitter_typ, lock_time, the cold rows at ss, 1.71 V, −40 °C, bandwidth_budget_min and bandwidth_budget_max (own rows at tt), and the 100 MHz mode's ref100_bandwidth_min, ref100_bandwidth_max, ref100_phase_margin, ref100_jitter and ref100_lock_time |
| `loop` | every block | characterisation (below), `settle_open`, `settle`, `ref100_settle_open` and `ref100_settle` in one session, then `step`, `model_step` and `ref100_lock` in one session | lock_typ, lock, lock_hold, lock_count, lock_sign, power, model_agreement, ref100_lock, ref100_lock_hold, ref100_lock_count, and the record lines `step_undershoot_ps`, `model_undershoot_ps`, `fb62_clearance_ns`, `ref100_fb62_clearance_ns`, `ref100_power_mw` and `ref100_correction_mv` |
| `logic` | none | Icarus reset test, `logic_bench` | logic_reset, logic_bench |
| `flow` | none | `flow/run.py`: the stock OpenROAD flow of `rtl/pll_ctrl.sv` on sky130hd to its routed database (`make route`), then one OpenROAD session a library corner on it | flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast |
| `window` (`signoff/quaddiv.toml`, a plain deck) | quaddiv, with bias, converters and the prescaler read from `spice/` | 3.4 to 4.6 GHz in 0.2 GHz steps at 0.336 V a side; also prints each matched pair's extracted capacitance (I and IB, Q and QB, clockm and clocks, clock2m and clock2s) | divider_window, divider_window_cold |

The settling run and the model's agreement run take the forms below. A
whole-transistor time step cost 4.23 to 4.85 ms (`ms_per_step` of the
`loop` bench at tt, ss and ff) in the two-core CI run of commit 0c02d90,
5.4 to 6.5 ms in single-bench runs on the same machine under load, and 9
to 13 ms on earlier machines. A 1.5 us whole-transistor settling run of
300,000 steps would therefore take 21 to 24 minutes a corner on the
fastest of these and 45 to 65 minutes on the slowest, so the two-run form
is kept for the machines on which it would pass the specification's 30
minutes.

| Run | Form |
|---|---|
| `settle`, `ref100_settle` | transistor bias, PFD, pump and filter around a behavioural oscillator and divider (/32, or /40 with the pump's RATE high and a 100 MHz reference) fitted to this corner's oscillator table and run `osc_cap`; the ladder holds VCTL at V_H until the close and is released as CP_EN rises, with REF leading by 0.5 ns (DR-14), placed by the open run before it in the same session; TMAX a fiftieth of the reference period. The run is checked every 8 reference cycles and stops once the spacing has held its 5 ps band for the 64 cycles of the hold and 8 more. The oscillator computes its own edges and the PFD's edges set their own steps, so TMAX bounds only the quiet part of each cycle |
| `step` | the whole PLL on transistors with its spine loads, RATE low, started in lock at the table's 4.000 GHz VCTL, at TMAX 5 ps. REF runs from 1 ns, the run pauses after 32 ns and again 1 ns after the next FB edge, and REF is then held low and restarts 200 ps ahead of the FB edge after that, half a period after the close. A detector left holding DN by its DC solution is first reset by one REF edge. The whole PLL's frequency is read over the 24 oscillator cycles before the close. The run pauses once a reference cycle and stops one cycle after the later of its own undershoot minimum and the model's, at most 480 ns after the close. Its first ten reference cycles give the count, the power, the correction with FB late and FB62's clearance before REF62's rising edges, and the whole run gives the undershoot (`step_undershoot_ps`, record only) |
| `model_step` | `pllmodel step` from the C1 plate voltage at the close, with the calibrated band's table shifted by the whole PLL's frequency offset read before the close, 480 ns long; it runs when `step` reaches its close, and the run's length depends on its undershoot (`model_undershoot_ps`, record only) |
| `ref100_lock` | the same deck in the same session with RATE high and a 100 MHz reference, placed as in `step` after a pause at 10 ns with FB 20 ps late, run for ten reference cycles from the close; it gives the count against 40 oscillator periods, and as records the power, the VCTL change and FB62's clearance |

Both benches start with the same characterisation of the blocks at their
corner. Runs `filter`, `osc_table` (or `osc_search_B`), `osc_band`,
`divider_free` and `startup` give the filter, the oscillator tables, the
divider window and the start-up time. Run `osc_cap` steps VCTL under one of
two oscillator copies and gives the capacitance on VCTL and the varactor
gates' lag-lead. Run `pump` gives the currents at every TRIM and the
compliance. Run `latency` clocks the feedback path from the tank and sums
its stages from the oscillator edge to FB at the PFD, and gives the delay
from the PFD's inputs to the pump's switches. Run `pump_gain` gives the
detector's gain and zero-charge offset into the filter as built at the
lock VCTL, and runs `pump_zero_0` and `pump_zero_1` give the offset at
V_L + 0.09 V and V_L + 0.60 V, the ends of the lock span (with
`pump_zero_1_near` where a zero lies outside the three offsets tried).

The `loop` bench measures only the bands that it reads, where the `model`
bench runs every band at the presets and mid-supply (run `osc_table`). A
bisection over the bands' V_L rates, in the probe order of the logic's
band search, runs each probed band at V_L less 1 mV and at mid-supply
(runs `osc_search_B`), and run `osc_band` adds the candidate bands' presets
and wide tables. A band that the model's search reaches beyond these is
measured and the calibration runs again. The model's calibration and step
must stay inside the divider window that these points give.

Every run prints the VCTL range it visited and fails if it leaves its
oscillator table (DR-16), and every deck that feeds the model and every
whole-PLL run uses TMAX of one fiftieth of the oscillator period (DR-7).

Five planted faults in `tests/faults/` check that the checks catch a
designer's slip. Each is a patch that sign-off applies to a copy of the
project.

| Fault | Slip | Configuration | Must fail |
|---|---|---|---|
| `pump_trim_weights` | the trim bits wired to the wrong pump legs (TRIM3 to the 1-unit leg) | `yerquadpll` | bandwidth_budget_max (model at tt) |
| `slave_switch_bias` | the first stage's slave switch on the second stage's bias, in schematic and layout alike | `yerquadpll` | quadrature_nominal (spine bench) |
| `band_search_reversed` | the band search's count comparison the wrong way round | `yerquadpll` | logic_bench |
| `slave_load_clock` | the slave latch's load gates drawn onto the master's clock wire | `quaddiv` | lvs |
| `prescaler_modulus_inverted` | the prescaler's modulus select inverted, so RATE low divides D2 by 10 | `yerquadpll` | own test `make check-feedback-ratio` (FB at 125 and 100 MHz from 1 GHz at tt), which prints "feedback divider ratio wrong" |

A fault reruns its row's bench at every corner of the row, so each is
aimed at the shortest bench that shows it. The slave's wrong bias moves Q
against I in every sample, and the spine bench's nominal quadrature shows
it in 19 to 21 CPU-seconds a corner. In the fault's run of the whole CI
run of commit 0c02d90 the nominal quadrature read 5.087°, 4.941° and
6.048° at tt, ss and ff, against 0.387°, 0.846° and 0.280° clean. The
wrong trim weights move the model's bandwidth after trim to 1.951 to
4.245 MHz at tt in the same CI run (2.786 to 3.045 MHz clean), outside
both the specification's row and the own rows of the loop's bandwidth
budget (2.36 to 3.48 MHz, the worst-case sum of ±19.3 % about the design
centre of 2.92 MHz with 2000-cycle trim windows; the 1900-cycle windows
widen the budget to 2.35 to 3.49 MHz, and the rows keep the former
bounds). The budget is held at tt by the own rows
`bandwidth_budget_min` and `bandwidth_budget_max`, so this fault reruns the
`model` bench once, at tt, where it reran it at three corners.

The 100 MHz reference mode was measured the same way, a whole CI run of
commit a1fd50f, the main it started from, beside one of commit c9e5cd8,
the mode's design, each pinned to two cores at the same time. The base
exited 0 (37 of 50 rows, every fault caught). The new run gave
`signoff/quaddiv.toml` SIGNOFF PASS and `signoff/yerquadpll.toml` 45 of
50 rows met with every failed row pending, but ended in SIGNOFF FAIL
because the prescaler's planted fault stopped the `model` bench at its
latency run, which sign-off counts as a crash and not as a catch. The
fault now has an own test (`make check-feedback-ratio`, about 7 CPU-s),
and the commits after c9e5cd8 change that test, the fault's entry, the
pending list and documents only. The whole CI run of 5f1645b on eight
cores (section 1) caught all four faults.

| Bench, CPU-minutes | Main before, a1fd50f, 2 cores | c9e5cd8, 2 cores |
|---|---|---|
| `vco` | 4.09 | 4.23 |
| `divider` (with run `prescaler`) | 4.16 | 4.59 |
| `spur` (with the 100 MHz tone runs) | 11.25 | 12.90 |
| `spine` | 0.92 | 0.91 |
| `model` (with the 100 MHz mode's runs) | 15.86 | 17.26 |
| `loop` (with `ref100_settle` and `ref100_lock`) | 24.00 | 32.29 |
| `phases` (30 samples at tt) | 5.78 | 5.76 |
| `logic` | 0.05 | 0.07 |
| `flow` | 4.88 | 4.31 |
| Fault `pump_trim_weights` | 3.60 | 3.47 |
| Fault `slave_switch_bias` | 0.93 | 0.84 |
| Fault `band_search_reversed` | 0.03 | 0.04 |
| Fault `prescaler_modulus_inverted` (stopped `model` bench) | – | 1.68 |
| User and system time, CPU-minutes | 80.90 | 94.49 |
| Wall time | 44 min 22 s | 50 min 03 s |

The mode's runs take the whole run to 1.168 times the CPU of the main it
started from, over the 1.10 that the mode is allowed, and this stands in
`signoff/pending` (`cpu_ref100`). The cuts made inside the benches (the
spur bench's four tone phases in one run, REF placed inside the
whole-transistor runs without an open run, settling runs that stop once
held, both modes' settling in one session, the model bench's oscillator
points without a reset, its latency runs paused to their window and a
shorter noise chain run) did not pay for the 100 MHz settling and lock
runs of the `loop` bench, 80 to 121 CPU-s each a corner. The fault's own
test takes about 7 CPU-s where the stopped bench took 101.

CPU is compared on two whole CI runs on clean clones, made side by side on
this machine, each pinned to two cores at the same time (`taskset -c 0,1`
and `taskset -c 2,3`), so that both meet the same speed and load. One is
of commit 0376a4f, the main that the loop-margin work started from, and
the other of commit 0c02d90, the new main (the commits after it change
documents only). Both exited 0 with `signoff/quaddiv.toml` in SIGNOFF PASS
and `signoff/yerquadpll.toml` in SIGNOFF OPEN, 36 and 37 of 50 rows met,
every fault caught. A bench's cell gives the CPU-minutes of one core
that it printed, counting its ngspice runs, the model and, for `flow`,
every process of the stock flow, with its instances at the cold crossing
included. The last two rows come from `/usr/bin/time` over `.ci/run`, the
build included.

| Bench, CPU-minutes | Main before, 0376a4f, 2 cores | New main, 2 cores |
|---|---|---|
| `vco` | 5.00 | 3.38 |
| `divider` | 3.67 | 3.58 |
| `spur` | 9.12 | 9.44 |
| `spine` | 0.92 | 1.20 |
| `model` | 13.66 | 15.45 |
| `loop` | 25.97 | 22.75 |
| `phases` (30 samples at tt) | 4.23 | 4.30 |
| `logic` | 0.04 | 0.05 |
| `flow` | 3.99 | 4.09 |
| `window` (`signoff/quaddiv.toml`) | 1.63 | 1.68 |
| Fault `pump_trim_weights` | 2.91 | 3.31 |
| Fault `slave_switch_bias` | 0.93 | 1.01 |
| Fault `band_search_reversed` | 0.02 | 0.03 |
| Fault `slave_load_clock` (the divider's match) | 0 | 0 |
| Total as the benches printed | 72.09 | 70.27 |
| User and system time, CPU-minutes | 74.91 | 73.28 |
| Wall time | 39 min 45 s | 39 min 40 s |

The new main took 1.6 CPU-minutes (2.2 %) less than the main before it.
Both runs took about half the 76.5 minutes that an earlier two-core run of
0376a4f took, as the machine's speed and load differed. A whole CI run of
commit 965b66f, which differs from 0c02d90 in documents and pending
reasons only, on all eight cores of the same machine, exited 0 with the
same verdicts, 37 of 50 rows and every fault caught, in 66.4 CPU-minutes
of user and system time and 15 min 25 s of wall time.

The new main adds runs `latency`, `pump_zero_0` and `pump_zero_1` to the
characterisation of the `model` and `loop` benches at every corner. In the
single-bench runs of commit 05b11b0 of both benches at tt, ss and ff and
of the `model` bench's instances at −40 °C, run `latency` took 28.7 to
57.3 s and each `pump_zero` run 6.8 to 15.3 s. The step run now lasts
until a cycle past the later undershoot minimum of the transistors and the
model, 174 to 190 ns from the close in those runs. Three runs were cut,
each measured against commit 9194e0c one bench at a time. The settling run
at TMAX 160 ps in place of 40 ps took 97.0 to 112.5 s a corner in place of
137.0 to 151.2 s, with settle_ns unchanged at tt and ff and 820.1 in place
of 836.1 ns at ss, where the loop enters its 5 ps band on a slow tail. The
`vco` bench's points over their last 8 cycles in place of 16 took 63.1 to
69.4 s in place of 105.3 to 112.4 s, with every row figure within
0.0007 GHz and 1.2 % of overlap. The step run to a cycle past both
undershoots took 266.6, 260.1 and 190.7 s at tt, ss and ff there, against
about 231 to 248 s for the former 240 ns, which ended before the
transistors' undershoot at tt and ss on that design. Earlier whole runs of
nearly the same content counted 130.2 to 229.0 CPU-minutes of user and
system time on 8 cores as the machine's speed and load varied, which is why
CPU is compared side by side.

The characterisation that both the `model` and `loop` benches run was cut
as below, against commit 3d99b62, with the `model` bench at tt (which also
runs tt at −40 °C) before and after. The run `latency` is now one 28 ns
transient with REF held low, where a 12 ns run first found FB's first edge
and a second placed REF ahead of the next ones. Its edges are those of
the same rule (the two FB edges after the first one past 3 ns), which the
single run reaches at every corner, although at ff the first edge falls
a cycle later. The PFD-to-switch delay is read instead in run `pump_gain`,
from its five REF and FB edges into the PFD and pump at the calibrated TRIM
and lock VCTL, by the same stage rule. The first calibration, on the ideal
detector, therefore has no pump delay. The run `pump` loses its DC sweeps'
PFD and load pump, which took three quarters of their CPU, and the reset
pulse moves to a run `pump_pfd`, whose CPU is counted in `cpu_pump_s`. The
CPU of each deck before and after was taken from hand runs of both decks
side by side, since the bench's own figures moved by up to 40 % with the
machine's load.

| Run, change | Corner | Figures before and after | CPU before and after |
|---|---|---|---|
| `latency`, one transient, REF quiet | tt | latency_ps 609.5 and 609.5 | 63.4 and 53.5 s side by side, 23.5 and 22.2 s in the bench |
| the same | tt, −40 °C | latency_ps 591.9 and 591.9 | 26.3 and 24.7 s in the bench |
| pump delay read in `pump_gain` | tt | pump_delay_ps 489.9 and 488.9, REF to UP 354.7 and 356.3 ps, FB to DN 366.5 and 364.3 ps | 8.2 and 9.0 s in the bench |
| the same | tt, −40 °C | pump_delay_ps 473.2 and 472.6 | 9.4 and 9.6 s in the bench |
| `pump`, DC sweeps without the PFD, reset pulse in `pump_pfd` | tt | currents and compliance unchanged, pfd_reset_ps 230.4 and 230.4 | 26.0 and 8.3 s side by side, 14.9 and 6.2 s in the bench |

Every other figure of the `model` bench is unchanged at tt but
pm_min_ref100_deg (56.41 and 56.42°), and at −40 °C pm_min_deg (58.82 and
58.83°) and the calibration's lowest VCTL (0.2291 and 0.2292 V). The
single latency run saves 13 % of the simulated time at tt and ss and 30 %
at ff, where the old runs lasted 40 ns. A characterisation thus takes about
14 s less CPU at tt and about 17 s less at ff, or 2 CPU-minutes over the
eight characterisations of a whole run. The `loop` bench's former open
run `step_open` kept its 40 ns, because the whole PLL's frequency still
drifts as the tank's kick relaxes: ended at 34 ns, its last 24 cycles gave
pll_offset_mhz −0.580 in place of −0.374 at tt (from the bench's own run at
3d99b62). For the same reason run `step`, which now places REF itself,
closes after 36 ns. Nor can the oscillator points be shortened, since at 4.5 ns in
place of 5.5 ns the 48 points of `osc_table` at tt read up to 8.0 MHz
lower.

## 4 Loop model

`build/bin/pllmodel PARAMS.json TASK` reads one parameter file a corner,
written by the characterisation of `benches/loop.py`, and prints its
figures as `name = value`. The model advances from edge to edge of REF,
FB, REF62 and FB62, the PFD's resets and the logic's outputs. Between
events it solves the filter in closed form, integrates the oscillator's
phase exactly through the measured f(BAND, VCTL) table, takes the pump's
measured UP and DN currents at each TRIM with its detector gain, stops the
pump at its measured compliance, and replaces the divider by its
free-running rate outside its measured window. A VCTL outside the band's
table stops a run with an error. A band that was not measured is given
with empty lists. The logic may select it while the oscillator is
stopped, but a run that starts the oscillator in it stops with exit status
3 and prints `missing_band`, so that the caller can measure the band and
run again. The linear part gives the crossover,
phase margin and the closed-loop transfer of each noise source.

Beyond the filter, the pump and the oscillator tables, the model counts the
loop's delays, the varactors' lag and the pump's resting offset, each from
the bench's own run at that corner. Their keys in the parameter file are
given below.

| Key | Term | Run |
|---|---|---|
| `feedback.latency_s` | oscillator edge to FB at the PFD's input, summed over the tank, clock buffer, both divider stages, the D2 converter, the prescaler and the last TSPC stage | `latency` |
| `feedback.pump_delay_s` | PFD input to the pump's switches, the mean of the UP and DN paths | `latency` |
| `varactor.zero_s`, `varactor.pole_s` | lag-lead of the varactor gates behind VCTL through their bias resistors and coupling capacitors | `osc_cap` |
| `varactor.branch_pole_s` | pole of a series resistor ahead of the varactors' node, 0 because that branch is not built | none |
| `pump.zero_offset` | FB lateness at which a cycle's net charge into the filter is zero, against VCTL at the lock VCTL and both ends of the lock span, linear between points and flat beyond | `pump_gain`, `pump_zero_0`, `pump_zero_1` |

The linear part's open loop is k·Icp/(2π)·Z(s)·H(s)·2π·Kvco/(N·s) times
exp(−s·(T/2 + latency + pump delay)), with H(s) = (1 + s·zero)/(1 + s·pole)
/(1 + s·branch pole). In the event loop FB reaches the PFD the latency
after the divider's edge, REF and FB reach the pump's switches the pump
delay later, the oscillator follows VCTL through H(s) in closed form, and
a cycle's net charge is k·Icp times the lateness less the zero offset at
VCTL. The offset is measured on the transistor pump and already holds its
UP and DN mismatch, so each stretched pulse starts from the stretch at
which the model's own unequal currents give no charge, and the mismatch is
not counted twice. A file that lacks a key, or gives a negative delay or a
delay of a reference period or more, stops the model with an error.

| Task | Prints |
|---|---|
| `calibrate` | BAND, TRIM, COUNT_L, COUNT_H, lock_us and the VCTL range, from the logic's own sequence |
| `margins` | bw_min_mhz, bw_max_mhz, pm_min_deg, and a line a band at the centre and ends of the lock span |
| `jitter` | jitter_ps and a line a source, an estimate from device noise and simulated sensitivities, from 10 kHz to half the reference rate |
| `step` | the response to a REF phase step started in lock, and the VCTL change over ten cycles |
| `all` | calibrate, margins and jitter |

The mode follows the parameter file. A file with `"reference_hz": 100e6`
and `"ratio": 40` runs the 100 MHz mode: the logic's RATE pin is driven
from the ratio, the jitter band ends at 50 MHz, and the reference and
feedback paths of the noise section must give the file's reference rate,
since their timing noise per edge is spread over that rate. These paths
reach the output at N squared times their phase noise at the reference.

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

The estimate by source and corner is in section 8 of the datasheet.

## 5 Documents

| File | Contents |
|---|---|
| `doc/datasheet.md` | the IP's datasheet |
| `doc/design_review.rst` | findings against the plan and the first loop, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/crossings.md` | block benches at the crossings of the specification's ranges |
| `signoff/pending` | rows, cells and faults not yet met or built |
| `doc/plots.py` | writes the plots from the spec folder of a sign-off run |
| `doc/characteristics.py` | writes the electrical characteristics table of `doc/datasheet.md` from the same folder |
| `doc/layout_png.py` | writes `doc/quaddiv_layout.png`, the drawn divider, from the GDS of `make layout` |

## 6 Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, `pll.spice` top level, `coil.spice` |
| `layout/` | the divider's Magic script and the extraction's compaction |
| `flow/` | the control logic's stock OpenROAD flow: script, settings and constraints |
| `rtl/`, `tb/` | control logic and its Icarus reset test |
| `model/measure/` | C++ measurement library and its C interface (`build/lib/libpllmeasure.so`) |
| `model/loop/`, `model/main.cpp`, `model/linear.*`, `model/noise.*` | loop model, `pllmodel`, linear part and jitter |
| `model/logic_bench.cpp` | self-checking logic bench around the model |
| `model/tests/` | GoogleTest tests of the measurement code and the model |
| `benches/` | block decks, command benches, `measure.py` (the library's binding), `spice.py` (the ngspice runner of the command benches), corner headers |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/cases/`, `tests/faults/` | the project's own test inputs, planted fault patches |
| `tools/` | the install step shared by CI and the Makefile |
| `doc/` | design review, failure notes, crossings, plots |
