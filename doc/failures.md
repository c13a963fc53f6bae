# Design failures

Each entry gives the symptom, its cause and the fix. Entries are grouped by
block, in the order the failures were met. Every circuit figure here comes
from a schematic simulation: in section 1 from the runs of the loop bench
named there, elsewhere from the block's own deck in benches/ at tt, or from
the bench and corner named in the entry. Sections 9 to 11 concern the
measurement code, the logic and the model, and name their test input.
Section 12 concerns the drawn divider, and its figures come from the
extracted layout where it says so. Section 13 concerns the logic's stock
OpenROAD flow (bench `flow`), and its figures come from the flow's runs
named there.

## 1 Loop

| Symptom | Cause | Fix |
|---|---|---|
| Run settle at tt ran a limit cycle of about 790 ns, with the edge spacing swinging by 800 ps and VCTL from 0.97 to 1.32 V, and never settled | the pump's replica matching loop (4 pF on its replica node, 2 uA amplifier tails) took about 1.9 us to follow a VCTL move, a slow loop inside the PLL; a behavioural pump in the same run settled in 700 ns | matching loop removed and every pump leg cascoded (section 4) |
| In run lock10_open the divider stayed with both I outputs high and FB never toggled | a symmetric netlist started from its DC solution holds the balanced state of the latch pair, which mismatch and noise break in silicon; the divider's own bench started from an unbalanced state | loop and oscillator decks give the first-stage outputs a 20 mV differential start, as the oscillator gets a kick |
| FB sat 20 ps early instead of 20 ps late at the start of run lock10 | the reference source's ramp starts half an edge before REF crosses mid-supply | REF placed by its mid-supply crossing |
| The VCTL change of run lock10 came out positive at tt and ff with FB 20 ps late | the whole PLL runs about 2 MHz off the frequency that the oscillator runs give for the same VCTL, so FB drifts by about 4 ps a cycle and the drift outweighs the step | a second run started on time gives the drift, which is taken off the correction |
| In run lock10 FB ran about 5 MHz fast at the VCTL that run vco_sweep gave for 4.000 GHz | the sweep held VCTL with an ideal source, while in the loop the varactors' 8 GHz charge ripples VCTL through the filter's small C2 and moves the mean capacitance | the oscillator sweep sets VCTL through 10 Mohm with the idle pump and the filter on the node |
| Run vco_cap read 74 fF on VCTL at tt where a longer run read 108 fF | the varactor gates follow a VCTL step through their 14 kOhm bias with a 6 ns time constant, and the window closed 11 ns after the step | step at 25 ns, the after-window at 56 to 60 ns |
| The behavioural PFD stand-in used to bring the loop up started with DN latched, which drove VCTL to 4.5 V after the pump was enabled | not found; the stand-in's flip-flops and reset gate are event-driven and its first edges came before the oscillator stand-in ran | not mended; the stand-ins served only the bring-up, and the transistor PFD replaced it |
| The whole-transistor settling run was costed at 15.8 ms a step (50 ns whole-loop run at tt, 10,089 steps at TMAX 5 ps), about 79 minutes a corner for 1.5 us | device evaluation of about 600 devices; KLU was no faster | settling run uses the two-run form: fitted oscillator and divider around transistor bias, PFD, pump and filter, then ten reference cycles on transistors alone |
| Run filter read R as 34.2 kOhm at tt from a 1 GHz AC point, against 27.0 kOhm at DC | the resistor model's own capacitance | R taken at DC from 1 uA into VCTL, C2 at 100 MHz |
| Run osc_cap read −558 fF at tt | the varactor gates drift for tens of nanoseconds after the start-up kick, which swamped the 2 fC of a 20 mV step | two copies of the oscillator side by side, only one stepped, and their charge difference taken |
| Run startup found no oscillation in 40 ns | the bias takes 1.1 to 1.9 us to start | the run resolves the bias over 10 us and takes the tank's centre tap as the sign of a running oscillator |
| A 5.5 ns oscillator point read 2 to 3 MHz off a 7.5 ns one | the start-up kick's size: 0.3 V overshoots, 0.1 V undershoots | 0.2 V kick, within 0.3 MHz in band 9 at tt |
| Every oscillator point at ss read as a division failure | the second divider stage took 5.5 ns to start from its balanced state | the second stage gets its own kick |
| pllmodel calibrate stopped with VCTL outside its table, at 1.26 V, at 0.36 V and at 0.189 V (ff) | V_H lies a hair above 0.70 VDD, and a close with REF far ahead takes VCTL to the pump's compliance edge | every band at the ladder's own presets and 1 mV outside, and the calibrated band's table 50 mV past the measured compliance |
| Run divider_free read 200 GHz at tt after the converter change | with its clock stopped at a DC level the first stage holds a state, and the run counted crossings of numerical noise | the clock dies away from a running 4 GHz sine, and a swing under 0.2 V is reported as a held state |
| Band 4 at ff rises by 0.5 MHz from 0.38 V down to 0.13 V | below the lowest varactor step the tuning curve flattens and turns near the pump's floor | tables must fall only between the presets; not mended in the oscillator, where a close from V_H at ff can reach that region |
| In run step_open VCTL sat about 10 mV below its start at the close, and the whole PLL ran 1.75 MHz fast of the table | the tank's kick pulls VCTL on C2 by about 60 mV through the varactors, which relaxes into C1 through R | the offset is taken against the table at the VCTL that the whole PLL ran at, and the model starts at the C1 plate voltage at the close |
| The model corrects a 200 ps step faster over the first 80 ns, and the transistor run settles about 24 ps later than the model | the model charges C2 with the static pump current for the whole pulse and has no static phase offset | not mended; agreement 15.3 % at tt, 18.7 % at ss and 15.4 % at ff (runs step and model_step, 300 ns) |
| At ss the model bench's calibration ended on band 15 with COUNT_L 0 and failed (model bench at ss with the presets at 0.4 and 0.8 VDD and the divider's LVT loads) | the table's divider window ended at 4.055 GHz, because the points at 4.064 and 4.069 GHz counted three oscillator edges in one D2 period. Their D2 edge fell 0.9 ps before a rising oscillator edge while its phase still moved by about 1 ps a cycle | a point divides when its D2 edges count four against either the rising or the falling oscillator edges, as the divider bench counts |
| Attempt, kept later: model against transistors 25.27 % at tt and 33.36 % at ss, over the 20 % row, with the presets at 0.4 and 0.8 VDD (loop bench), against 16.28 % and 13.01 % at 0.3 and 0.7 VDD | the loop then locks in band 10 at 1.272 V at tt and in band 14 at 1.192 V at ss, near the span's top, where the pump's static phase is -17.9 to -40.8 ps at tt (spur bench). From 150 ns on the transistors' edge spacing keeps falling, to -75 ps at 260 ns, while the model's settles at -24 ps | presets left at 0.3 and 0.7 VDD at first. They moved to 0.4 and 0.8 VDD later, once the model took the pump's zero-charge offset at the lock VCTL and both ends of the lock span (runs pump_gain, pump_zero_0 and pump_zero_1) and the pump was rebuilt for compliance at the span's top (section 4): 13.61 % at tt and 16.67 % at ss (loop bench, single-bench runs of commit 05b11b0) |
| Attempt, not kept: phase margin after trim 51.18° at tt and 50.33° at ff, and model against transistors 25.06 % at tt, with the varactors behind a 13 kOhm series resistor (model and loop benches) | run osc_cap reads the branch as 15.09 kOhm and 313 fF at tt, a pole near 34 MHz. During a pump pulse only C2 (0.27 pF) then holds VCTL, so VCTL moves about twice as far and the pump delivers less charge: a 175 ps phase error gave 23.6 fC into the filter with the branch, 30.3 fC with the varactors on VCTL and 45.6 fC into a held VCTL (hand runs of the pump_gain deck at tt). With the presets also at 0.4 and 0.8 VDD the model bench gave 48.96° at ss and 48.67° at ff | the branch is not built (section 5) |
| The detector is characterised into a VCTL held at VDD/2, with a gain of 1.169 at tt, while into the filter as built it delivers 0.89 times the pump current at tt with the varactors on VCTL (hand run of the pump_gain deck into the lpf, charge through a series zero-volt source) | during a pulse VCTL moves on C2 and the pump's switch nodes follow it, and that charge is returned later from the idle node. The bandwidth figures of the model bench therefore stand on a gain about a quarter higher than the circuit's, which the model's agreement row (16.28 % at tt) does not show | mended in the entries below. Attempt: run pump_gain measured ten points from -264 to +316 ps into the filter at the lock VCTL and the calibrated TRIM, and the model took each pulse's charge from them. With the varactor branch and the presets at 0.4 and 0.8 VDD this gave an agreement of 24.92 % at tt and a bandwidth after trim of 1.737 to 1.929 MHz (gain 0.663), so the loop gain must be won back by the trim constant or the pump's unit current before the model takes that gain. A larger C2 keeps more charge (gain 0.85 for 0.2 pF more) but gives 48.63° of margin |
| With the detector measured into the filter as built, the model bench's bandwidth after trim fell to 2.266 to 2.525 MHz at tt, 2.241 to 2.493 MHz at ss and 2.018 to 2.283 MHz at ff, and the jitter rose to 1.302 ps at ff (model bench, R 27 kOhm and C1 8 pF) | run pump_gain now takes ten points from -264 to +316 ps into the lpf with the varactor capacitance of run osc_cap on VCTL, at the calibrated TRIM and the lock VCTL, and the linear part takes the gain where that charge is zero: 0.890 at tt, 0.892 at ss, 0.762 at ff and 0.885 at ss, -40 °C, against 1.169 into a VCTL held at VDD/2. At ff the smaller C2 lets VCTL move further during a pulse | R raised to 35 kOhm, which wins the loop gain back without more pump current (next entries). The trim constant would raise the pump's current too, and at ss, 1.71 V, -40 °C TRIM 9 (21 units) would need about 26 of the 27 units |
| Attempt, not kept: R 35 kOhm with C1 left at 8 pF gave 2.742 to 3.060 MHz and 55.06° at tt (model bench), but run settle at tt ended on a slow tail, 868.1 ns to settle and 5.94 ps of edge spacing over the last 64 cycles against 492.1 ns and 0.29 ps before (loop bench at tt) | the zero moved 1.29 times lower while the crossover rose, so the loop's slow closed-loop pole near the zero carried more of the start from V_H. The model's agreement on the same run was 13.97 % and the correction ratio 1.051 | C1 lowered to 6.4 pF (four plates), so that R*C1 stays within 4 % of its value before. The model bench then gives 2.733 to 3.045 MHz and 52.85° at tt, 2.692 to 2.984 MHz and 51.82° at ss, 2.421 to 2.756 MHz and 52.73° at ff, and 1.727 to 3.571 MHz and 51.65° at ss, -40 °C, and the loop bench settles in 668.1, 932.1 and 444.1 ns with 1.12, 9.92 and 0.42 ps of edge spacing at tt, ss and ff |
| Model against transistors, phase step: 24.67 % at ff, over the 20 % row, and 18.13 % at ss, with the model taking each pulse's net charge from the points of run pump_gain (loop bench at ff and ss, R 35 kOhm and C1 6.4 pF) | the deck's zero charge lies at +20.0 ps of FB lateness at ff, +6.1 ps at tt and +0.4 ps at ss, while the locked transistors come to rest with FB 21.5 to 38.0 ps early, so the points moved the model's resting phase the wrong way. On the same runs the model with the measured gain alone and its zero at no offset gives 12.14 % at ff, 12.29 % at tt and 12.66 % at ss (pllmodel step on each run's parameter file) | run pump_gain keeps five points astride the zero, and the model takes the gain alone in its step and in its linear part: 12.30 % at tt, 12.68 % at ss and 12.15 % at ff, with correction ratios of 1.150, 1.203 and 1.180 (loop bench) |
| Attempt, not kept: the varactor branch on the filter of 35 kOhm and 6.4 pF, with the detector measured into the filter and its branch (model bench at tt). With 13 kOhm drawn (15.09 kOhm and 313 fF in run osc_cap) the gain fell from 0.888 to 0.655 and the bandwidth after trim to 2.033 to 2.340 MHz at 50.84°, and 1.36 times the pump current gives 2.641 to 3.036 MHz at 48.41° (pllmodel margins on the run's parameter file). With 5 kOhm drawn (7.70 kOhm read) and the pump's reference at 2.3 units in place of 2, the gain was 0.676, 2.376 to 2.722 MHz at 51.64°. With 3 kOhm drawn (5.80 kOhm read) and 2.7 units, 0.690, 2.783 to 3.184 MHz at 50.53°, and 49.79° at tt, -40 °C. On the loop bench at tt that variant gave 19.50 % with the deck's points and 18.17 % with the gain alone (pllmodel step on the run's parameter file), 724.1 ns and 2.41 ps of settling and 25.28 mW | during a pump pulse only C2 holds VCTL whatever the series resistor, because even 3 kOhm with the varactors' 0.31 pF is slow against a 200 ps pulse. The charge lost must then come from the pump, and at the same crossover the branch's own pole and the larger pump current leave about 2.3° less margin than without the branch. A larger R instead lowers the pole of R and C2 and costs more | the branch is not built |
| Edge spacing of 10.45 ps over the last 64 cycles of run settle at ss, over the 10 ps row, with R 35 kOhm and C1 6.4 pF and the redrawn divider (loop bench at ss on commit 0feb5c8, 1.4 us run) | the run ended inside the loop's slow tail. The spacing still fell from 41.5 to 24.2 ps between 820 and 1396 ns with a time constant near 230 ns, towards about 22.6 ps, and the settling time of 940.1 ns fell after the start of the hold window at 888 ns, so the hold held part of the settling. With the tail taken out to 5 ps the loop settles near 1130 ns there. pllmodel step runs on that corner's parameter file put the tail's size on C1 and R: a smaller C1 shortens it but takes the margin at ss under 50° (49.72° at 0.8 times C1), and a smaller R lowers the bandwidth at ff under 2.3 MHz | run settle lasts 1.7 us from the close, and the settling time (measure::settle_time, which the model's lock time also uses) fails if the spacing settles after the start of its last 64 reference cycles, so that the hold is judged on a settled loop. At ss it then settles in 1052.1 ns with 3.82 ps of edge spacing over its last 64 cycles (loop bench at ss on commit 3ef2298, and the whole CI run of 8b69dbd) |
| Phase margin after trim 50.46° at tt, 49.18° at ss and 49.18° at ss, −40 °C, under the 50° row, once the model counts the feedback latency (0.85 ns), the pump delay (0.10 ns) and the varactor gates' lag-lead (a pole of 7 ns scaled with the corner's R, the zero at five sixths of it), against 52.75°, 51.64° and 51.88° without them (`pllmodel margins` at commit 3e7ceea on the model bench's params.json of commit 0376a4f, R 35 kOhm and C1 6.4 pF, with the keys added by hand; model) | with R at 35 kOhm the C2 pole lies only 2.3 times above fc, and the delays and the lag-lead take 2.3 to 2.7° near 3 MHz | mended by the rebuilt pump and the filter of 19 kOhm and 13.3 pF (entries below), with every delay measured at its corner: 60.04°, 60.21° and 58.90° at tt, ss and ff and 60.25° at ss, −40 °C (model bench, single-bench runs of commit 05b11b0). The same files with R 27 kOhm, C1 8 pF and the pump's currents 1.30 times as large give 53.65°, 53.08° and 52.83°, and 52.50°, 51.96° and 51.51° with a 100 MHz reference, N = 40 and 1.25 times the pump (record figures of the linear part) |
| The transistors' phase error after the 200 ps step still fell at the end of run step at tt, −64.93 ps at 236 ns from the close, while the model's reached its least, −29.95 ps, at 228 to 236 ns (loop bench at tt on commit 9194e0c, 240 ns run) | the filter of 27 kOhm and 8 pF with the pump's current not yet raised: the response crosses zero near 125 ns from the close, against 91 to 102 ns on the earlier filters | run step pauses once a reference cycle and stops one cycle after the later of the two undershoot minima (measure::step_undershoot). At tt it then ran 270 ns and gave −66.31 ps at 259.9 ns for the transistors and −29.95 ps at 235.8 ns for the model, and at ss it gave −67.91 ps at 243.9 ns against the model's −16.68 ps at 243.8 ns |
| Model against transistors, phase step: 25.48 % at ss over the first 240 ns after the close, over the 20 % row (loop bench at ss on the design of commit 9194e0c, R 27 kOhm and C1 8 pF, presets at 0.4 and 0.8 VDD, the first 240 ns of a longer step run) | the transistors undershoot to −67.91 ps at 243.9 ns and the model to −16.68 ps at 243.8 ns, so the model's loop is better damped than the transistors'. The model leaves out the feedback path's latency and the varactor gates' lag (DR-37), and the pump's current is not yet raised to win back the detector's gain | not mended on that design; 25.61 % when run step lasts to a cycle past both undershoots. With the model's delays and zero offset, the rebuilt pump and the filter of 19 kOhm and 13.3 pF the agreement is 13.61 %, 16.67 % and 11.48 % at tt, ss and ff (loop bench, single-bench runs of commit 05b11b0) |
| Attempt, not kept: R 27 kOhm and C1 9.6 pF with the pump's unit current 1.30 times gave a bandwidth after trim of 3.66 to 3.96 MHz at tt, over the 3.7 MHz row, and a phase margin of 50.59° at ss (model bench, single runs on the integration branch) | the rebuilt pump delivers about 1.15 of its current into the filter at tt, against 0.89 before. The 1.30 times current was meant to win back the old gain of 0.89, so with the new gain Icp·R·gain at 27 kOhm stood about 1.3 times above the design centre, and the higher crossover moved toward the C2 pole | R lowered further (next entry) |
| Attempt, not kept: R 21 kOhm and C1 12.0 pF gave 3.048 to 3.449 MHz at tt, 0.9 % under the top of the loop's bandwidth budget (3.48 MHz), and 57.66° of phase margin (model bench, single runs on the integration branch) | the bands' crossovers at tt centred near 3.25 MHz, about 11 % above the design centre of 2.92 MHz, so the highest band used nearly all of the budget's 19.3 % above that centre | R 19 kOhm and C1 13.3 pF (commit 05b11b0), with the C2 pole about five times above the crossover and the zero near 0.63 MHz: bandwidth after trim and phase margin 2.786 to 3.045 MHz and 60.04° at tt, 2.502 to 2.804 MHz and 60.21° at ss, 2.604 to 2.935 MHz and 58.90° at ff, and 2.537 to 3.285 MHz and 60.25° at ss, −40 °C (model bench, single-bench runs of commit 05b11b0) |
| With REF placed inside run step, with REF running from 1 ns before that, the detector held DN at the placing pause and would have closed the loop with DN high for 7.6 ns a cycle (loop bench at tt, REF's first edge at 1.05 ns and FB's at 3.52 ns) | the transistor PFD's DC solution has its DN flip-flop set, so REF's first edge only reset it and every FB edge then came before its REF edge; the former open run placed REF so that its edge fell inside the reset of FB's first edge, which hid the state | the run reads UP and DN at the placing pause and gives one REF edge 0.1 ns after it when DN is held, which resets the detector before REF's placed edge |
| The 100 MHz mode's bandwidth after trim fell to 2.235 to 2.511 MHz at ff, under the 2.3 MHz row, and to 2.355 to 2.623 MHz at ss and 2.501 to 2.734 MHz at tt, against 2.666 to 3.004, 2.501 to 2.804 and 2.786 to 3.045 MHz in the 125 MHz mode. At ss, −40 °C it reached 2.051 MHz (model bench, run model_ref100, with the prescaler and the pump's 16/8 reference stack) | the detector's gain into the filter is lower with RATE high: 0.891 against 1.088 at ff, 0.952 against 1.039 at ss, 1.027 against 1.155 at tt and 0.966 against 1.192 at ss, −40 °C (run pump_gain, both modes at the 125 MHz mode's TRIM and lock VCTL). The pump's DC current steps 1.25 times (364.4 against 291.3 uA at ff), but the net charge per picosecond of FB lateness grows only 1.03 times at ff and 1.11 times at tt, so N = 40 takes more loop gain than the step gives | not mended in the model or the bench, which measure it. The pump's mode step must reach the filter within a pulse |

## 2 Bias

| Symptom | Cause | Fix |
|---|---|---|
| A pfet_01v8 needed about 1.1 V of source-gate voltage for 5 uA, leaving no room for a cascoded mirror at ss | the regular-Vt PMOS threshold is near 1 V in the kit | every mirror and cascode uses pfet_01v8_lvt |
| The VDD/R amplifier could not reach its pass gate with an LVT PMOS input pair | a PMOS-input stage's output stops about one pair V_SG above its input | input pair made regular-Vt |
| IB_VCO came out at 68 uA for 50 uA | the source resistor was sized by the square law, with the pair in moderate inversion | source resistor raised to 17.7 kOhm |
| IREF_CP came out at 9.74 uA for 10 uA | the resistor's head resistance and the amplifier offset were left out | R_ref shortened from 68 to 66 um |
| ngspice stopped at ss with `Fatal: Pclm = -0.00102272 is not positive` unless the model check was switched off | the kit's pfet_01v8 bin at w 0.42, l 20 (start-up pull-up XMkickup) has a negative pclm at ss, at every temperature | two w 0.42, l 10 devices in series; no deck switches the model check off (bias_tb at ss and ss, -40 °C) |
| Tank swing of 0.264 V a side at ss, -40 °C and 0.249 V with ff devices and res/cap high (band 0 at V_H) | the beta-multiplier current that fed the oscillator's tail falls as 1/R^2 with res high and at cold (34 to 38 uA) | IB_VCO of six beta-multiplier and six VDD/R units (vco bench, run vco_bank) |
| Five 20 uA converter bias copies drew 100 uA into diodes | the converters are self-biased and never used them | outputs removed from bias and the bias port from cml2cmos |

## 3 Filter

| Symptom | Cause | Fix |
|---|---|---|
| The preset could not settle C1 within 1.5 us at ss through R | R*C1 is 285 ns at ss | the ladder drives the C1 plate directly and VCTL follows through R |
| Off leakage at VCTL of 0.43 nA at tt | the tap pfet at l = 0.15 leaks at V_GS = 0 with the unpowered taps at VDD | tap pfet at l = 0.35 |
| V_L to V_H settling grew to 0.91 us at ff after that change | near V_H the pfet carries the step alone | pfet widened to 12 um |
| V_L ratio error up to 0.50 % over 30 mismatch seeds | unit resistors too small, enable switch in series with the bottom | larger units, 80 um enable switch |

## 4 Charge pump

| Symptom | Cause | Fix |
|---|---|---|
| DN charge per 200 ps pulse 27 % below UP | large source-switch gates driven straight from small gates | smaller switches, each with a sized driver |
| A matching amplifier driving the source bias directly had no stable pole split | a five-transistor half cannot pull its output low enough at 0.8 VDD, with 20 pF of gates on its output | the amplifier fed a correction current into the source diode |
| The matching loop so built made the closed loop run a limit cycle (section 1) | it took about 1.9 us to follow a VCTL move | loop removed; sink units under LVT cascodes biased by IREF, source units under cascodes one V_SG plus 0.15 V below VDD |
| With one shared cascode a side, mismatch swung from -4.4 % to +2.1 % across TRIM | cascode density changed with the code | each trim leg has its own cascode |
| Source current stayed 3 % high for about 1 us after a 0.3 V step | the idle buffer's tails, biased from IREF and PBIAS, fell into triode with the idle node near a rail and pulled charge off the 40 pF IREF node | buffer tails on their own bias diodes, cascode bias bypassed |
| The idle node ran to a rail during one-sided pulses | the buffer can source or sink only about 30 uA | clamps hold the idle node 0.35 V inside the rails |
| FB had to lead by 17.6 ps at V_L + 0.09 V for zero net charge at tt (spur bench) | the source switch turned on 58 ps after the sink switch, through a NOR with weak series pfets, and the idle switches did not overlap their output switches | switch drivers resized (NOR pfets 10 um, SOURCE_ONB pfet 18 um, SINK_ON pfet 5 um): 8.3 and 6.2 ps at the two ends at tt |
| A redesign with one inverter and one NAND in every switch path gave +6 fC at V_L + 0.09 V and -3.4 fC at V_L + 0.60 V at tt | with the idle overlaps set by inverter skew, the net charge moved in opposite directions at the two ends of the span | abandoned for the resized NAND and NOR drivers |
| With the SOURCE_ONB pfet at 15 um the static phase was 21.8 ps at V_L + 0.60 V at ff | the source pulse ended too late at the top of the span | pfet 18 um (spur bench, 17.4 ps at ff) |
| The spur bench's net charge scattered by 2 fC a cycle as the FB delay moved by 0.02 ps | the two ends of the span shared time steps in one circuit, at the default reltol | one ngspice process an end, reltol 1e-4 |
| The zero-charge delay found without the oscillator was 5 to 18 ps off once the oscillator was on VCTL | the oscillator's 8 GHz varactor charge shifts the pump's net charge by 1 to 4 fC a cycle | the tone runs take up to two secant steps with the oscillator in place |
| Static phase of 35.7 ps at V_L + 0.09 V at tt and 20.6 ps at ss, over the 20 ps stretch row (spur bench, runs spur_tone0, whole sign-off run) | after the trim constant was lowered for the detector's gain the logic's rule picks TRIM 6 to 7 and band 8 at tt, so the pump runs at about 18 units; the cause of the jump at the low end of the span was not traced | not mended; the stretch row gates nothing |
| Static phase of 40.83 ps at V_L + 0.09 V at tt against 12.41 ps at ss and 4.86 ps at ff (spur bench, run spur_tone0, whole run of 40c402f), where the zero without the oscillator sat at 16.3 ps | the oscillator puts 75 mV pp of 8 GHz ripple on VCTL, and with REF at 8 ns that ripple slid under the one-cycle window. The net charge then held the pump's own output capacitance (about 56 fF, fitted) times the ripple's change between the window's ends, so one cycle's net charge at one FB delay ranged from -0.03 to 8.19 fC over seven cycles (hand run of the spur_tone0 deck). The tone run took one such sample for the zero | tone runs with REF and FB at a 32nd of the free-running oscillator, as in lock, at four phases of the ripple, and the static phase is the worst phase's zero (spur bench, commit 76b2b2c): 42.42, 32.17 and 31.17 ps at tt, ss and ff |
| The static phase moves with the phase at which the ripple on VCTL meets the pump's switching edges: -42.42 to 1.91 ps at V_L + 0.09 V and 11.66 to 20.56 ps at V_L + 0.60 V at tt (spur bench, runs spur_tone0/1, commit 76b2b2c) | VCTL carries 75 mV pp of the oscillator's 8 GHz ripple, and each switch drain changes sides between VCTL and an idle node that does not carry it. Besides, the PFD's UP pulse is 7.3 ps longer than DN, and the idle buffer, with a loop gain near 20, stands 12.3 mV above VCTL at 0.63 V and about 14 mV below it at 1.14 V | not mended, see the three attempts below |
| Attempt: 0.73 kOhm of res_high_po between the output switches and VCTL, a pole near 1.4 GHz before the switch drains (spur bench at tt, four-phase tone runs with 8 ns REF) | the resistor's drop during one-sided pulses moved the zero by about 41 ps: means of 27.5 and 33.0 ps at the two ends, 56.5 ps at the worst phase, and the charge slope fell from 0.140 to 0.121 fC/ps | abandoned |
| Attempt: the 2 pF idle capacitor from IDLE to VCTL in place of VSS, so that the idle node carries the ripple (spur bench, lock-rate tone runs) | 16.58 ps at tt and 15.80 ps at ff, but 35.05 ps at ss (V_L + 0.09 V, and -24.72 ps at V_L + 0.60 V), and the detector gain near lock fell from 1.169 to 1.044 at tt (pump bench), which would lower every trimmed crossover by about 11 % | not taken |
| Attempt: the idle buffer's input pairs and mirrors at l 2 for a higher loop gain (IDLE 3.7 mV above VCTL at 0.63 V in place of 12.3 mV) | 39.96 ps at tt (spur bench, lock-rate tone runs): the spread over the phases narrowed (-39.96 to -13.45 ps at V_L + 0.09 V, 6.01 to 7.48 ps at V_L + 0.60 V), but the mean at the low end moved from -15.58 to -22.60 ps | not taken |
| Attempt, kept later: static phase of 112.64 ps at ss with the presets at 0.4 and 0.8 VDD, against 32.17 ps before (spur bench at ss, run spur_tone1) | the span's top end moved from 1.113 to 1.284 V (0.75 VDD), where the four ripple phases give -83.5 to -112.6 ps | presets left at 0.3 and 0.7 VDD at first. They moved to 0.4 and 0.8 VDD later with the model's zero offset (section 1) and the rebuilt pump, whose source stack, ceiling clamp and idle buffer are sized for the span's top (entries below) |
| Attempt, not kept: with the varactors behind 13 kOhm the static phase at tt read -15.44 ps at V_L + 0.09 V and 41.54 ps at V_L + 0.60 V, each within 0.42 ps over the four ripple phases, against -42.42 to 1.91 ps and 11.66 to 20.56 ps before (spur bench, runs spur_tone0/1) | the ripple had left VCTL, so the phase no longer depended on where it met the pump's edges. The rise at the span's top was not traced | the branch is not built (section 5) |
| Run pump_zero_1 failed at ss: the net charge into the filter did not cross zero between -56 and +104 ps of FB lateness at V_L + 0.60 V (model bench at ss) | at the span's top the zero-charge point lies at -96.98 ps at ss, against -31.51 ps at tt and -17.54 ps at the lock VCTL at ss, beyond the three offsets that bracket it at tt | a zero outside the three offsets is placed by their end slope and bracketed by two more offsets 20 ps either side (run pump_zero_1_near) |
| Attempt, not kept: the pump's unit current raised 1.3 times by narrowing the reference stack to 15.4/8 under 6.15/1 moved the sink's low compliance end at ss from 0.2394 to 0.2565 V (pump bench, hand run of `pump.characterise`) | each output unit then ran 1.3 times the reference's current density and needed more headroom in its unit and cascode | reference stack left at 20/8 under 8/1, every output sink unit 26/8 under a 10.4/1 cascode, two such units into the source reference |
| With 1.3 times the unit current the old source stack held its current within 5 % only up to about 1.44 V at ss (hand DC sweep of the pump at TRIM 15), against 1.471 V before and 1.528 V needed | of the 0.25 V left under VDD, the unit took 0.166 V, the cascode about 0.1 V and the 30 um switch about 60 mV, and the unit was squeezed as soon as the cascode left saturation | source units 80/2, cascodes 20/0.5 a unit with their gate 0.3 V under the diode in place of 0.15 V. With 30 um switches the compliance is 1.505 V at ss (1.539 V, the sweep's end, at ss with −40 °C) |
| Attempt, not kept: LVT source cascodes 20/0.5 a unit with 0.1 V across the unit (hand DC sweep at ss) | the unit sat in the bend of its curve, so the current was already 2 % low at 1.18 V | regular-Vt cascodes under a lower gate |
| Attempt, not kept: doubled source switch inverters with 60 um source switches | zero-charge lateness at VDD/2 at tt moved from −3.6 to −27 ps (pump bench detector, VCTL held) | drivers kept as sized for 30 um switches |
| IDLE stood 113 mV under VCTL at the new span's top (0.75 VDD) at ss and 92 mV at tt with the old pump (DC, both sides steered to IDLE) | the ceiling clamp, an LVT pfet set for VDD−0.35 V, leaked 28 µA at VDD−0.56 V when hot, about all of the buffer's 30 µA tail | ceiling at about VDD−0.2 V (resistor l=16, replica 8 µm, clamp 432 µm), buffer tails 78 µA and mirrors at l=1: 17 to 20 mV under VCTL at the span's top at ss and tt |
| Attempt, not kept: buffer mirrors at l=2 and l=4 | IDLE still 22 mV under VCTL at 1.28 V at ss. The offset is the remaining load on IDLE (clamp leakage and the idle legs' 1.7 µA mismatch) over the pair's gm, not the mirror's drain mismatch | mirrors at l=1 |
| Attempt, not kept: 60 um source switches, the source compliance at 1.539 V at ss (the sweep's end). Static phase 118.10 ps at tt and 153.66 ps at ss at V_L + 0.60 V, spur −57.06 and −53.25 dBc (spur bench, runs spur_tone0/1, commit 8d26f2a) | with IDLE now following VCTL at the span's top, the zero-charge lateness rose from the span's bottom to its top by about 120 ps at tt (−27.7 to +95.4 ps mean) and 167 ps at ss. Hand runs of the spur bench's search deck put this spread at 80 to 100 ps for every other driver and sink switch size tried, and at about 180 ps with 90 um source switches | source switches back at 30 um (commit 640e840): −63.52 and −74.25 ps at V_L + 0.09 V at tt and ss, +30.82 and +24.31 ps at V_L + 0.60 V, spur −57.41 and −56.84 dBc. The static phase at the span's bottom is unmended |
| The old pump's static phase at the span's top depended on IDLE's offset from VCTL: the FB delay for zero charge was about −54 ps at tt but −139 ps at ss, where the clamp leaks more and IDLE stood about 105 mV under VCTL in place of 67 mV (hand runs of the spur bench's search deck at V_L + 0.60 V) | each mV of IDLE under VCTL moves about 0.4 fC a cycle toward the sink at the switching edges | the clamp moved out (row above), so the offset no longer sets the balance |
| Static phase of 63.52, 74.25 and 57.15 ps at V_L + 0.09 V at tt, ss and ff against 30.82, 24.31 and 33.07 ps at V_L + 0.60 V, means −49.17 and +27.23 ps at tt (spur bench, runs spur_tone0/1, commit 640e840, filter of 27 kOhm and 8 pF) | at equal FB timing the net charge a cycle moved about 17 fC toward the sink from the span's top to its bottom (hand runs of the spur bench's search deck at tt), so no constant driver skew could bring both ends within 40 ps. With IDLE held 18 mV above VCTL by a test source in the buffer's feedback, the charge at V_L + 0.09 V moved about 4.3 fC toward the source | not mended; the two attempts below |
| Attempt, not kept: the idle buffer's feedback devices wider than their inputs, pmos 48/0.5 and nmos 9/0.5, so that IDLE stands above VCTL at the span's bottom and below it at its top (a pump branch, not merged) | 13.57 and 27.03 ps at tt, 21.11 and 17.86 ps at ss, 17.28 and 31.03 ps at ff, but the spur at V_L + 0.09 V rose to −55.32 dBc at tt and −55.71 dBc at ss (spur bench, runs spur_tone0/1) | pmos feedback device at 36/0.5, next row |
| Attempt, not kept: pmos feedback device 36/0.5 and nmos 9/0.5 (a pump branch, not merged). Static phase 24.62 and 21.05 ps at tt, 13.55 and 7.28 ps at ss, 29.75 and 26.89 ps at ff, spur −56.31, −56.12 and −57.84 dBc at the bottom; at ss and −40 °C 54.28 and 35.86 ps and −54.73 dBc, against 89.31 and 10.20 ps and −54.12 dBc with commit 640e840 (spur bench) | the buffer's offset changed the detector's gain into the filter at tt from 1.155 to 0.933 while ss and ff stayed at 1.04 and 1.05, so the bandwidth after trim spread over the corners (2.509 to 2.839 MHz at tt, 2.725 to 3.047 MHz at ss with R 21 kOhm and C1 12.0 pF), and the loop bench at ss stopped because the model's step response from its new resting phase did not cross zero, which the undershoot figure needs (model and loop benches on the integration of that pump) | the pump of commit 640e840 kept; the static phase at the span's bottom stays open |
| The 100 MHz mode's detector gain into the filter at the lock point fell to 1.027, 0.952, 0.872 and 0.966 at tt, ss, ff and ss with −40 °C, against 1.155, 1.039, 1.060 and 1.192 with RATE low, so the 1.25 times current step delivers only 1.11, 1.15, 1.03 and 1.01 times the charge a picosecond (hand runs of `pump.detector_modes` at the lock TRIM and VCTL of the model bench of 0c02d90, both modes in one session) | not traced. The loss grows with VCTL: into a held VCTL at TRIM 6 at tt the gain falls 0.9 % at 0.90 V and 7.6 % at 1.08 V, and ff and the cold crossing lock highest (1.246 and 1.182 V), where the sink switch has the least gate drive. The DC figures hold: step ratio 1.2496 to 1.2538 over every code, and at TRIM 15 at the cold crossing 390 µA up and 386 µA down within 1.1 % over the lock span | not mended. Wider switches or stronger drivers would change the 125 MHz mode's pump, which must stay as it is, so the 100 MHz mode's model must take the gain measured with RATE high |
| The 100 MHz mode's detector gain into the filter at tt read 1.0267 against 1.1549 with RATE low, a ratio of 0.889 (hand run of `pump.detector_modes` at TRIM 6 from VCTL 1.081 V with the filter and 315.7 fF of varactors, commit 85135dd, both modes in one session of 17.2 CPU s). Across the zero the charge slope is 272 µA at 236 µA of pump current with RATE low and 302 µA at 295 µA with RATE high | at the lock VCTL the sink switch's gate is still rising when UP ends (SINK_ON reaches 1.78 V only as UP falls). DSINK drops from its idle level by 0.18 V with RATE low and 0.20 V with RATE high during the pulse and is recharged from VCTL as the switch finally turns on, which lifts the slope above the DC current. The recharge does not grow with the current, so the slope grows only 1.11 times. Each side's charge also depends on where the other side's pulse has left VCTL. With UP's width fixed and FB early, the sink charge still rises by about 0.06 fC for each ps that FB comes later, in both modes (hand runs of the same deck with the output switches' currents read through zero-volt sources) | traced in part, see the two rows below |
| Diagnostic, not a design: the SINK_ON inverter fed from a 2.3 V test supply (same deck and point) | the slope ratio of the two modes rose from 1.11 to 1.19 across the zero and from 1.13 to 1.22 with FB late, short of 1.25, so the sink switch's gate drive is the larger part of the loss but not all of it | none |
| Attempt, not kept: a 20 µm LVT sink switch segment in parallel with the output switch, its gate a NOR of UP_NAND and RATEB, so that RATE high keeps the sink switch's current density | the gain ratio at tt rose from 0.889 to 0.940 (1.1385 against 1.2109, hand run of `pump.detector_modes` as above, 20.5 CPU s), but the gain with RATE low moved from 1.1549 to 1.2109. The off segment adds capacitance on DSINK, and the RATE-low slope depends on DSINK's recharge | not kept. A mend must also scale the source side's share and leave DSINK's capacitance alone with RATE low |
| Attempt, not kept: the RATE-high reference stack narrowed to 14/8 under a 5.6/1 cascode, a DC step of 1.427 to 1.437 times over the corners. The charge a picosecond delivered with RATE high over that with RATE low came to 1.172, 1.207, 0.995 and 1.083 at tt, ss, ff and ss with −40 °C, against 1.112, 1.145, 1.028 and 1.016 with the 16/8 stack (hand runs of `pump.detector_modes` at each corner's lock TRIM and VCTL of the model bench of 0c02d90, with the filter and varactors, both modes in one session, commit 19c0e30, 16.8 to 31.9 CPU s a run) | the detector gain with RATE high fell further as its current rose, to 0.947, 0.879, 0.738 and 0.899 from 1.027, 0.952, 0.872 and 0.966, while RATE low stayed at 1.155, 1.039, 1.060 and 1.192. The extra 14 % of current bought about 5 % more charge at tt and ss and 7 % at the cold crossing, and lost 3 % at ff, where the sink switch has the least gate drive. The delivered share of the DC step spreads from 0.81 to 0.92 over the corners with the 16/8 stack and from 0.70 to 0.85 with the 14/8 stack, so no DC step alone brings all four within 6 % of 1.25 | not kept, the 16/8 stack of commit 85135dd stays |
| Attempt, not kept: a pull-up on SINK_ON for RATE high only, a 10/0.15 pfet driven by a NAND of UP, CP_EN and RATE (1 µm pfets, 2 µm series nfets), so that UP_NAND's load, the RATE-low driver and DSINK stay as they were. Delivered ratio 0.657, 0.815, 0.734 and 0.620 at tt, ss, ff and ss with −40 °C (same runs and commit as the row above, 19.0 to 29.4 CPU s a run) | with RATE high SINK_ON reached 1.78 V about 100 ps sooner at tt and DSINK dropped 0.06 V during the pulse in place of 0.21 V. The detector gain fell to 0.709, 0.756, 0.737 and 0.704, its zero moved to −33.0, −47.1, −4.5 and −38.0 ps from 7.2, −2.3, 26.6 and −4.0 ps, and the charge slope fell at every delay (232 µA at most at tt against 302 µA). The slope above the DC current therefore comes from the slow turn-on and DSINK's recharge, which a faster gate removes. With RATE low the gain rose to 1.350, 1.160, 1.255 and 1.424, because the off pull-up's drain adds capacitance on SINK_ON. With the NAND alone, and no pull-up, the RATE-low gain at tt was 1.187, 2.7 % up from UP's extra load | not kept. Neither attempt came within 6 % of 1.25 at ff or at the cold crossing, so no combination was run and cp.spice stays as in commit 85135dd. The better of the two is the 14/8 stack of the row above |

## 5 Oscillator

| Symptom | Cause | Fix |
|---|---|---|
| Tank swing of 0.2 V with 2.3 mA | the coil model's substrate resistors carried 1.4 mA of DC to ground | substrate loss placed behind the oxide capacitance |
| Tuning of 5 to 16 MHz/V with a regular-Vt varactor | with the well at VDD the body effect adds about 0.3 V to the threshold | LVT varactor and a wider pair for a lower tank common mode |
| Tuning curve flat near V_L and steep near V_H (tangent 3 to 280 MHz/V against a secant of 90 to 135); the loop locked at 1.19 V in band 9 with a tangent of 251 MHz/V | the varactor inverts only when the tank falls below VCTL minus about 0.7 V, which the NMOS tank reaches only at the bottom of its swing | varactor gates coupled to the tank by MIM capacitors and biased through res_high_po (below) |
| One MIM-coupled varactor section gave a bell-shaped slope, tangent 42 to 76 MHz/V against a 54 MHz/V secant | the swing smears a single C-V step over only about 0.45 V of VCTL | three sections with gate biases of VSS, VDD/6 and 5/12 VDD from a res_high_po divider |
| Staggered sections with the n-well at VDD kept about 7 % tangent error | body effect held the lowest step at VCTL 0.74 V even with its gates at VSS | n-well of each varactor tied to VCTL, lowest step at 0.58 V |
| Tangent hump of 8.7 % in band 15 at tt | the upper bands' larger swing widens the outer steps past the window | sections of 25, 14 and 31 um (5.2 % in band 15) |
| Band 7 to 8 overlap of 28 % at ss | bit 3 capacitor oversized | trimmed from 11.8 to 11.6 um |
| Band 0 to 1 overlap of 32 % at ss | least swing, so least varactor modulation, in the lowest bands at ss | varactor widened from 40 to 44 um |
| Band 15 at V_L only 16.9 MHz above 4.10 GHz at ss with the real loads | the larger swing after the tail change lowered the bank's top; the bank had no room | fixed capacitor one bank step smaller, bank one step wider (vco bench at ss) |
| Band overlap of 23.4 % (bands 0 and 1) at ss, -40 °C after the bank was widened | the varactor's \|Vtp\| rises at ss and cold, so less of its C-V curve falls between the presets | varactors and their coupling capacitors 12 % larger, fixed capacitor trimmed: 38.2 % |
| First cycles of each oscillator point swung 2.4 V and the frequency crept for over 20 ns | an `.ic` at the tank's voltage peak puts a DC voltage across the coil, about 200 mA | start at a zero crossing: both nodes at the running common mode, a differential start of peak coil current times winding resistance |
| About 2.5 s of CPU a point spent outside the transient | `reset` re-reads the circuit with the kit's model cards | `alter` only, with identical results |
| Tangent of 79.6 to 127.6 MHz/V against a 102.6 MHz/V secant in band 11 at ss, -40 °C | the varactor's \|Vtp\| shift at ss and cold against gate biases that are fixed shares of VDD | mended by the presets at 0.4 and 0.8 VDD, which put the lock span above the foot of the lowest step: band 11 at 122.3 to 127.3 MHz/V against a 120.8 MHz/V secant, 5.38 % (vco bench at ss, -40 °C, commit d7b320d) |
| Row 1 missed at ss, 1.71 V, -40 °C: lowest bandwidth after trim 1.724 MHz (band 12) and highest 3.765 MHz (band 13), phase margin 56.55° (model, on a copy of the model bench with a 1.2 V divider start; Crossings, section 2) | the tangent over the lock span of band 12 runs from 78.9 to 129.7 MHz/V against a 102.9 MHz/V secant (vco bench) | mended by the presets at 0.4 and 0.8 VDD (the last of the attempts below), with the model's zero offset and the rebuilt pump: 2.537 to 3.285 MHz and 60.25° at ss, 1.71 V, −40 °C (model bench at the crossing, single-bench run of commit 05b11b0) |
| Attempt: the gate-bias divider hung from an LVT pfet diode (w 4, l 0.35), a replica of the varactors, so that both taps fall with \|Vtp\| (0.76 and 0.31 V at tt, 112 and 45 mV lower than the fixed shares at ss, -40 °C) | linearity 31.7 % against 26.0 % (vco bench at ss, -40 °C), tangent 90.3 to 162.1 MHz/V: the section with its gates at VSS cannot follow, and the upper steps moved into the upper half of the span | abandoned |
| Attempt: the replica on the middle tap alone (0.30 V at tt, 42 mV lower than its fixed share at ss, -40 °C), the high tap left at 5/12 VDD | linearity 24.6 % (vco bench at ss, -40 °C), tangent 84.3 to 132.6 MHz/V against 106.5 MHz/V: the low end of the span still sits on the foot of the lowest step | abandoned |
| Attempt: the low section widened from 28 to 36 um, to lift the slope at the low end of the span | linearity 23.7 % (vco bench at ss, -40 °C), tangent 98.1 to 145.5 MHz/V against 117.6 MHz/V, and the bank's high end 11 MHz lower: the heavier step adds slope across the whole span, not only at its foot | abandoned |
| Attempt, computed on oscillator tables: trim counts at ladder taps that straddle the lock voltage, with the band search and the lock span left at V_L = 0.3 VDD (taps 0.4 and 0.6 VDD with the constant halved, or 0.3 and 0.6 and 0.4 and 0.7 VDD with it at 1140) | the foot of the lowest varactor step lies inside the lock span. At ss, 1.71 V, -40 °C the slope of band 12 is 43 MHz/V at 0.33 VDD, 93 MHz/V at 0.43 VDD and 126 to 129 MHz/V from 0.53 VDD up, and the V_L + 0.09 V end of every band sits at 50 to 72 MHz/V whatever the trim reads (oscillator points every 0.05 VDD in all 16 bands on the model bench's oscillator deck, divider started 1.2 V apart, main at dec41aa). The model's loop gain with the logic's trim rule on those tables gives a lowest bandwidth of 1.86, 1.99 and 1.81 MHz, against 1.99 MHz with the presets at 0.3 and 0.7 VDD | not built |
| No choice of trim taps holds row 1 at ss, 1.71 V, -40 °C while the lock span starts at 0.3 VDD | the foot of the lowest step ends near 0.47 VDD at the crossing, and at ss, 105 °C the curve bends down again above 0.75 VDD, so the straight part that the corners share runs from about 0.45 to 0.75 VDD | presets at 0.4 and 0.8 VDD, so that the band search, both trim windows and the close move one tap up with the logic and its constant unchanged. On the same tables the bandwidth after trim is 2.94 to 3.54 MHz at the crossing and 2.60 to 3.33 MHz at ss. The `model` bench at ss, 1.71 V, -40 °C (band 12, TRIM 6, merged with the divider's LVT loads) gives 2.626 to 3.311 MHz and 57.51°. First turned down for the model's agreement at tt and ss (section 1), the presets moved in this work with the model's zero offset and the rebuilt pump (section 4) |
| With the filter on VCTL at tt, band 9 and VCTL 0.89 V, the running oscillator put 84.6 mV pp on VCTL (hand deck of the oscillator, coil and filter with an ideal 62 uA bias) | every varactor has source, drain and n-well on VCTL, so C2 alone holds their even-harmonic charge | not mended. Attempt 1: sources, drains and wells on a common node behind 13 kOhm of res_high_po with no capacitor there: 1.49 mV pp on VCTL, but the phase margin and the model's agreement failed (section 1). Attempt 2: 3 kOhm, a pole near 150 MHz: 51.93° at ss and 51.35° at ff (model bench with the presets at 0.4 and 0.8 VDD and the redrawn divider), the loop bench not run. Attempt 3: the series resistor's value swept in the model on the 13 kOhm parameter files, 48.67° at ff at 13.3 kOhm, 51.47° at 6 kOhm, 52.65° at 3 kOhm and 53.85° with none, while the pump's charge into C2 alone is expected to stay the limit for the agreement at any value, since the branch is slow against a 200 ps pulse (not run on the loop bench) |
| The n-well diode of the varactors' wells was missing from the netlist | the wells sit on VCTL and were drawn as pfet bodies only | the kit's ps2nw junction (under the combined models' name diode_pd2nw) on VCTL, 192 um2 and 56 um of edge, 37 fF at 0.9 V (tt) |
| With the coil's halves coupled by a K element (k = 0.5), every point of a vco bench session after the first started with CT near 1.9 V and band overlap read 4.5 % (vco bench at tt) | ngspice restarts a K element from a stale state when one session runs several transients with alter | coupling written as its T network (L + M in each half, -M in the tap) |
| Band 15 at V_L only 13.3 MHz above 4.10 GHz at ss once the presets moved to 0.4 and 0.8 VDD (4.1133 GHz, vco bench at ss, commit 9194e0c), against 32.7 MHz at 0.3 and 0.7 VDD (CI run of 8b69dbd) | the frequency falls as VCTL rises, so the higher V_L lowered the top of every band, by about 20 MHz at ss | fixed capacitor from 15.15 to 15.00 um: 4.1409 GHz at ss, lowest frequency 3.8132 GHz at ff, least overlap 69.9 % at ss (vco bench, commit d7b320d) |

## 6 Divider

| Symptom | Cause | Fix |
|---|---|---|
| First stage stuck with both outputs low | the hold pair outpulled the loads and the sampling pair | hold pair 0.8 um, sampling pair 8 um, loads 6 um |
| Latches stuck with the switch gate at 1.7 to 1.8 V | on the clock's high half the common-gate switch conducted backwards and pumped the low output up | switch gate bias about 1.54 V from a replica, clock high near 0.75 V |
| No sampling with the clock low at 0.45 to 0.6 V | the output low level sits just above the clock low level | clock low brought to about 0.15 V |
| The clock buffer delivered 0.58 of 1.5 mA | its tail source had 0.05 V of headroom | tail-less buffer halves, each a mirror copy of a gate replica fed from IB_DIV |
| Only 0.16 V reached the buffer gates | 200 fF of coupling against the Miller-multiplied gate | coupling raised to 400 fF |
| The second stage passed 2 GHz straight through at ss | both its latches sampled at once | wider followers, smaller second-stage devices, lower switch bias |
| Free-running rate at ff equal to a 3.93 GHz input | the hold pair made the free-running loop too fast | hold pair widened to 0.8 um |
| Free-running rate read as static at ss and 11.2 GHz with ff devices and res/cap high | with the clock stopped the first stage is bistable, and a ring of near-equal outputs gave noise crossings | the drive dies away over 1 ns, and the rate is read after 24 ns only where the last 6 ns swing by more than 0.2 V (divider bench) |
| Block deck quaddiv_tb at ss, -40 °C and 0.25 V miscounted D2 at 4.3 GHz, while the divider bench divided 2.6 to 5.4 GHz at 0.253 V | the block deck's ideal 20 fF D2 loads and its ideal IB_DIV leave the second stage less margin than the real loads | none in the circuit; the divider bench holds row 3, and the second stage's D2 load is to be checked again on the extracted divider |

## 7 PFD and TSPC stages

| Symptom | Cause | Fix |
|---|---|---|
| A delayed third-stage clock (the clock delay technique of "A CMOS High-Speed Dual-Modulus Prescaler with New Flip-Flop", section 3) lowered the ss ceiling from 4.5 to 4.0 GHz and raised power by 40 % | in a divide-by-two the glitch it removes can only hold an OUT that is already low | third stage clocked directly |
| First-stage duty cycle of 47 % | weak output pull-up into about 10 fF | output pfet 1.5 um |
| Minimum UP/DN pulse of 1.1 ns, then 400 ps | weak reset-delay inverters driving eight flip-flop inputs | delay chain removed; the reset NAND and latch loop give about 210 ps |
| UP/UPB skew of 15 to 17 ps | the pass-gate leg was slower than the inverter leg | pass gate and inverter leg resized (3 to 5 ps at tt) |
| A +2 ns offset read as -6 ns at ss in the PFD bench | the DC solution started the detector with DN set | the bench clears both latches at its start |
| `benches/pump.py` stopped with "Too many parameters for subcircuit type bias" | the held pump's bias instance had moved to the six-pin block but the load pump's had not | load instance given the six pins |
| The first detector-gain secant at tt read 1.108, a later one 1.152, with the same deck | the two offsets lay on one side of the zero-charge point, where the gain's bump ends | offsets astride zero, about −25 and +15 ps (run pump_gain) |
| The detector gain read 4 to 5 % high | TMAX of 40 ps | TMAX 10 ps in the gain runs |
| With every third stage on CK, the prescaler's held outputs dipped by up to 1.6 V at ff and 1 GHz (hand deck of the prescaler and last TSPC stage) | a flip-flop that loads a 1 over a 1 pulls its output down until its second stage's node has fallen, the glitch of "A CMOS High-Speed Dual-Modulus Prescaler with New Flip-Flop", section 3 | third stages on a delayed clock that rises late and falls fast; dips of at most 0.23 V at tt and ff |
| The prescaler's ceiling at ss, −40 °C was 2.0 GHz dividing by 8 (same deck) | the delayed clock's 0.42 µm devices and the 0.64 µm second-stage stacks: the delayed clock hardly rose in a 200 ps high phase | buffer devices of 0.64 and 0.84 µm, lead and trail stacks of 0.84 µm; 3.0 GHz dividing by 8 and 3.5 GHz by 10 there |
| The prescaler divided by 3 at ff and 0.25 GHz in a first window run | clock edges a tenth of the period (0.4 ns) with TMAX a fiftieth of the period; the same deck at a step of 1/200 divided by 4 | window run clocked from a pulse with fixed 30 ps edges |
| Planted fault `prescaler_modulus_inverted` reported as not caught in the whole CI run of commit c9e5cd8 (SIGNOFF FAIL), although the `model` bench stopped at tt with "run latency: 2 of 2 FB periods do not hold 32 tank periods (counts 40, 40)" after 100.7 CPU-s | sign-off counts a bench that exits with an error as a crash, not as a row that went from pass to fail, and every bench with the feedback divider in it runs the latency run first | the fault names an own test, `make check-feedback-ratio` (deck `feedback_ratio_tb.spice` at tt, about 7 CPU-s), which reads FB at 125.000 and 100.000 MHz from 1 GHz on the clean netlist and at 100.000 and 125.000 MHz with the patch, and prints "feedback divider ratio wrong" |

## 8 Converters and spine buffers

| Symptom | Cause | Fix |
|---|---|---|
| Far-end duty cycle of 52.7 % at tt | a small pre-inverter slewed the driver gate | pre-inverter n2.4/p6.8 |
| No converter output at 0.10 V peak and 2 GHz at ss | the cross-coupled pair overpowered a second stage of equal strength | first and second stages raised to n1.26/p3 |
| Converter duty cycle of 48.2 % at ff | weak output PMOS | output PMOS 2.6 um |
| Far-end duty cycle of 54 % after 7 ns and 52.3 % after 16 ns (phases bench, tt) | the converter's self-bias (95 kOhm, 53 fF) settled with a plain R*C of 5.5 ns, because the divider's phases swing nearly rail to rail | feedback resistor 24 kOhm, settled within 4 ns |
| Far-end duty cycle of 51.9 % once settled (phases bench, tt) | output PMOS sized for the 0.25 V input of cml2cmos_tb, not the divider's real swing | output PMOS and its dummy 2.3 um, 50.0 % |
| Quadrature over the 30 mismatch samples at tt of 4.013° as mean plus three sigma (own stretch row `quadrature_3sigma`, 4°), with a worst sample of 3.198° and a sigma of 0.775° (phases bench, tt, 30 samples) | hand runs of the bench's deck with the kit's mismatch kept on one matched group and zeroed elsewhere, same seeds 1 to 10, give a sigma of the four spacing errors of 0.89° from the converters (0.62° from their output inverters, 0.49° from the second stage with its cross-coupled pair, 0.38° from the first inverters), 0.57° from the divider's first-stage PMOS loads and 0.49° from the spine buffers (0.45° from their first inverters), against 1.05° with every group. The clock buffer gives 0.24°, and every other group of the divider, its bias and the bias block at most 0.21° | not mended; the stretch row gates nothing. The converters' output and second stages and the divider's first-stage loads are the devices to enlarge |

## 9 Measurement code

| Symptom | Cause | Fix |
|---|---|---|
| Linking the GoogleTest program failed with an undefined `testing::InitGoogleTest` | Debian's GoogleTest libraries are static, and `-lgtest` stood before `-lgtest_main` | link with `-lgtest_main -lgtest -pthread` |
| Reading a 500,000-row wrdata file took 4.4 s | a check message was built for every value even when nothing failed | messages built only on failure: 1.2 s |
| The spine bench failed at ff in its rise and fall times (bench `spine`, `signoff sim` at ff before commit abe5de9) | between edges the latch outputs' low level drifts up past the 20 % level, so an edge taken from the first 20 % crossing had no clean start | an edge starts at the last 20 % crossing before its 80 % crossing, and a sag about the far level is not an edge; GoogleTest cases for both (`measure::slowest_transition`) |
| With the tone runs' rate taken from a 5 ns run in place of two REF periods, the REF edges of a four-phase tone run slid 3.3 ps a cycle against the ripple on VCTL, and the spur at V_L + 0.09 V at tt moved from −55.62 to −56.91 dBc (spur bench at tt, hand change of the run length) | `measure::frequency` counts the last cycles of a run, which in a 5 ns run include the oscillator's start. The oscillator runs about 0.1 % fast at first (4.1060 GHz over 0 to 4 ns, 4.1014 GHz near 37 ns) | the rate is taken from the last 16 cycles of two REF periods, as in the runs of one phase each |
| Attempt, not kept: the 100 MHz search stopped at 1 fC a cycle in place of 0.3 fC, to save two of its runs. The 100 MHz spur at V_L + 0.09 V at tt rose from −56.51 to −54.89 dBc, with 0.85 to 1.85 fC left in every phase (spur bench with the pump's mode step, hand run before the feedback divider was merged) | the 100 MHz tone step starts every phase from the search's zero, so the search's error is left in each phase's charge, and the tone grows by about 0.5 mV a fC | the 100 MHz search stops at 0.3 fC like the 125 MHz one and starts 40 ps either side of the 125 MHz zero |

## 10 Logic

| Symptom | Cause | Fix |
|---|---|---|
| The stock flow's Yosys reader (`read_verilog -sv`) stopped at `return` in a function of the logic | that reader takes no `return` statement | Gray decode as a generate loop of parity bits; both readers take the logic |
| Logic bench case `ref_stopped` stopped with "VCTL 1.6 V left the oscillator table of band 7" (tests/cases/logic_tt.json) | the model's compliance test and its VCTL trajectory disagreed by one rounding step with VCTL on the limit | fixed in the model (section 11); the case passes since |
| Logic bench case `drift_100k_top_ceiling` stopped with "VCTL 0.394828 V left the oscillator table of band 1" at the close of the new calibration after the drift (tests/cases/logic_ss.json of 7eb96f6) | the tables spanned 0.25 to 1.80 V, and the 0.145 V drift moved the table above the pump's lower compliance of 0.342 V, which the first pulses after a close from V_H reach | tables from 0.10 to 1.90 V, so that they span the compliance after a 100 K drift either way at every corner (3fd8bff); the case passes since |
| Attempt, not kept: the sequence cut to 5484 REF62 cycles with a power-up wait of 192 cycles and a close step of 160 cycles (2.56 µs at 62.5 MHz) | the loop's settling after the close reached 1.90 µs at ss, 1.71 V, −40 °C with a 125 MHz reference, 0.66 µs short of the step's end (`pllmodel calibrate` on the model bench's params.json of the whole CI run of commit 0c02d90). The phase at the close moves with the sequence's length, so the settling after it moved from 0.96 to 1.90 µs there | power-up wait and close step at 176 cycles each (2.82 µs), the same total: 1.65 µs of settling and 1.17 µs of margin at that crossing, and at least 1.62 µs of margin in the 100 MHz mode (commit 9ed21ad) |

## 11 Loop model

Figures in this section come from the model on the project's own test inputs in tests/cases.

| Symptom | Cause | Fix |
|---|---|---|
| Every register read after the first returned the first value | the blocking register access waited for the bus's done state, which the previous transfer had left set | each access waits for the count of completed transfers to move |
| VCTL left the oscillator table after REF returned from a stop | VCTL sat one rounding step inside the compliance limit when DN turned on again, so the pump was not held | VCTL within 1 nV of a limit counts as on it, and a return past the limit is caught from any start (GoogleTest `PumpSign.HeldAtComplianceThroughLostReference`) |
| A 30 us run with REF stopped took 1.5 s, 30 times a normal run | each step spanned the whole stop and sampled VCTL every 0.2 ns over it | each step spans at most one REF period |
| The loop gain as first written put the crossover at 12.6 MHz and the margin at 21.8° at tt | the pump's gain was read as Icp per radian | Icp/(2π) per radian; a textbook case computed by hand pins it (GoogleTest) |
| After a member was added to the loop gain, `pllmodel all` gave 3.96 ps of resistor jitter in place of 0.068 ps | the noise object was not rebuilt, since its dependency file was never included | dependency files of the linear and noise sources included in the Makefile |
| With the delays and the varactors' lag as events and modes of their own, `pllmodel all` took 1.3 to 1.9 times its former CPU on the model bench's params.json of commit 0376a4f | every interval was sampled at four points at least, and a pump delay of 0.1 ns or a latency adds two to four short intervals a reference cycle | an interval shorter than the 0.2 ns sampling step is sampled at its end alone: 1.2 to 1.5 times the former CPU, with every figure of `pllmodel all` the same at tt, ss and ss, −40 °C |
| The event loop rested FB 1.45 ps earlier than the pump's measured zero offset at tt, 1.61 to 1.65 ps at ss and 3.08 to 3.19 ps at ss, −40 °C, over the 16 TRIM codes (from the pump currents, reset pulse and detector gain of the model bench's params.json, UP stronger than DN) | the zero offset is measured on the transistor pump, so it already holds the pump's UP/DN mismatch over the reset overlap, and the model's own unequal currents over reset_s counted the mismatch a second time | the stretched pulse starts from the stretch at which the model's UP and DN give equal charge, (Idn − Iup) reset_s / Iup on UP or (Iup − Idn) reset_s / Idn on DN, so the loop rests at the zero offset whatever the currents; their magnitudes and the gain are unchanged (GoogleTest `ZeroOffset.LoopRestsAtTheOffsetWhateverTheMismatch`: with either current 10 % stronger the rest lies within 0.01 fs of the offset, against 15 ps off before) |
| With the check that the logic's RATE_SEL matches the parameter file's ratio, every run on a 100 MHz file stopped at construction with "the logic selects the 125 MHz mode with its oscillator on" (GoogleTest `ParameterFile.RatioSetsTheRatePin`) | Verilator applies the logic's asynchronous reset only at the first REF62 edge, so PD reads low before it and RATE_SEL has not yet been sampled | the check runs only once the model has released reset, by which time the REF62 edges in reset have sampled RATE |

## 12 Divider layout

Figures in this section come from the extracted layout at the layout
commit named in each entry, through the window deck of the divider's own
configuration (`signoff sim signoff/quaddiv.toml window`), except where an
entry names a hand run of that deck's circuit.

| Symptom | Cause | Fix |
|---|---|---|
| Magic's generators could not draw the divider's resistors | the schematic used res_high_po at 0.5, 2 and 4 um, and the kit draws that resistor only at its fixed widths | res_high_po_0p69 and res_high_po_2p85 at the same resistance at tt (hand DC run at tt) |
| A hand run of the window deck's circuit, 8 ns at 4 GHz, took 13.7 s of CPU on Magic's extraction of layout f1bbb0a, against 9.2 s on the schematic | Magic writes every finger as its own transistor and keeps the 67 dummies | layout/compact.py merges the fingers and drops the dummies, which the sign-off match accepts; 8.2 s, with edges within 5 ps of Magic's own netlist |
| D2 divided wrongly at every input from 3.4 to 4.6 GHz at tt (46 miscounts, layout 3d0d45e) | the fast nets carried three times their wire estimate (27 fF on each phase, 25 fF on each first-stage tail), so the phases swung 0.62 to 1.48 V in place of 0.35 to 1.60 V and the second stage lost its clock | denser rows, 19 to 21 fF on each phase |
| D2 divided by 8 at 4.6 GHz at tt (layout f1bbb0a, 10 miscounts) and miscounted at 4.6 GHz at ss (layout 49f9200, 4 miscounts) | the second stage's latch nodes carried 15 fF of wire each, and with the smaller phase swing its switch passed too little current while sampling | switch bias drop raised from 0.42 to 0.54 V (res_high_po_0p69, l 22 um). Hand runs of the deck with that resistor on layout 49f9200 gave no miscount at tt, ss and ff, but layout 9481386 still gave 4 at 4.6 GHz at ss |
| 4 miscounts at 4.6 GHz at ss on layout 9481386 | the second stage's nodes still carried 13 to 17 fF and the first stage's tails 21 fF | each switch against its sampling pair, complements one empty track apart, tracks on a 0.8 um pitch (layout b4a5b53): latch nodes 7.7 to 9.1 fF, tails 15.3 fF, phases 18.4 to 20.7 fF, no miscount at tt, ss or ff in the whole run of 40c402f |
| At ss, 1.71 V, -40 °C the window ends at 4.4 GHz, and at 4.6 GHz I, Q and D2 miscount 20, 31 and 7 times (divider bench, `signoff sim signoff/yerquadpll.toml divider --corner ss --at temp=-40 --at vdd=1.71`, head d73adb7). The model bench's oscillator runs at that crossing leave the first stage with I and IB both high and Q and QB low (Crossings, section 3) | the first stage falls into a common-mode state of its two latches from a small start: with I and IB both high the slave's pair pulls Q and QB down on both halves of the clock, and Q and QB at 0.31 to 0.57 V leave the master's pair below its cold LVT threshold, so the master's loads hold I and IB near 1.44 V. The bench's own sweep starts the stage 20 mV apart too, and at 4.6 GHz it holds that state (hand run of the sweep deck). At the crossing the clock buffer's gate bias rises to 0.81 V (0.76 V at ss, 105 °C) and the clock nodes swing only from 0.11 to 0.57 V at 4.4 GHz (0.21 to 0.66 V at 4.6 GHz at ss, 105 °C), while the switch gate stays at 1.54 V, so the slave's switch keeps 0.97 V of drive on the clock's high half (0.86 V at ss, 105 °C) and sinks without pause. The regular-Vt PMOS loads are at their weakest there, but loads of 8 um in place of 6 um, like a clock top of 0.97 kOhm, a buffer bias 0.8 times as large or a switch gate of 1.42 V, still leave the oscillator point held. The second stage (0.54 V drop, gate at 1.31 V) and the followers (0.86 V shift) only pass the held state on: its clock stands at 0.52 to 0.59 V and D2 has no edge | not mended in the drawing, see the three attempts below; listed in `signoff/pending` |
| Attempt: the clock buffer's shared load (res_high_po_2p85) shortened from 8.91 to 5.9 um, 1.16 to 0.77 kOhm, to raise the clock's high level (divider bench on a copy of the extraction with that length) | the stage leaves the held state and the oscillator point divides from the 20 mV start, but at the crossing Q miscounts once at 4.4 GHz, D2 6 times at 5.0 GHz and every output at 5.4 GHz (window 2.6 to 4.2 GHz), and at ss the ceiling falls from 5.4 to 4.6 GHz | abandoned |
| Attempt: a smaller switch bias drop in the first stage, Xsw1res shortened from 35.1 to 20 um and then to 16 um (16.6 to about 9.5 and 7.6 kOhm), which lowers the switch gate from 1.54 to 1.27 and 1.19 V at the crossing (divider bench on copies of the extraction; the tt, ff and model runs on copies with the schematic changed to match) | at 20 um no miscount from 2.6 to 4.6 GHz at the crossing, 2.6 to 5.0 GHz at ss and 2.6 to 5.4 GHz at tt and ff, and the oscillator point divides from the 20 mV start. The model bench at the crossing then gets through its calibration but stops in run noise_chain (band 13, converters and spine buffers on the phases), where the stage still holds from its 20 mV start. At 16 um that run divides and the model bench completes (band 12, TRIM 9), and the divider bench gives 2.6 to 4.6 GHz at the crossing, at ss and (2.6 to 5.4 GHz) at tt and ff, but at ss D2 miscounts 7 times at 5.0 GHz, so row 3 holds there with no margin, and with its clock stopped the first stage free-runs at a 3.39 GHz input at the crossing. The model bench at ss then misses row 1: the lowest bandwidth after trim falls from 2.891 to 1.469 MHz (same band 13 and TRIM 7, every band's table 0.8 MHz lower), a cause not traced | not taken; the lower switch gate is the lead for the next drawing, which must win back the ceiling at ss |
| Attempt: the first stage's hold pairs widened from 0.8 to 1.2 um, which holds down the common mode of each latch (netlist copy with the widths changed) | the stage leaves the held state in the oscillator point, but the hold pairs then outpull the sampling pairs: at the crossing every rate from 4.0 GHz up miscounts (I 3 at 4.0 GHz, 15 at 5.0 GHz) and the bench fails at its centre, and at ss Q miscounts once at 4.6 GHz | abandoned |
| On the redrawn layout with explicit routes (7185374, with the master's loads turned), D2 miscounted 7 times at each of 4.2, 4.4 and 4.6 GHz at ss, 1.71 V, -40 °C while I and Q divided (window deck at ss) | the second stage was spread over a 50 um row, with its switches and hold pairs between the sampling pairs and the loads, so D2P carried 14.5 fF and slave2p 13.9 fF | three-finger cells and one-finger switches with the sampling pairs on the axis, and the loads turned so that clock2m joins its switch and followers on one track (layout e113793): latch nodes 10.4 to 12.0 fF and no miscount at ss or at ss, -40 °C |
| At tt with -40 °C the model bench stops in run noise_chain, because node div2 has no whole edge (`signoff sim signoff/yerquadpll.toml model --corner tt`, whose cold rows add a tt instance at -40 °C, head ebc857f). From 6 ns on, I and IB both sit at 1.37 to 1.54 V, Q and QB at 0.35 to 0.70 V, and D2 moves by 10 mV | the first stage's common-mode state of the cold crossing, reached at tt too once the regular-Vt loads are cold; the run starts the stage from the same 20 mV kick | not mended; tt at -40 °C is one more case for the first stage's repair, and sign-off does not run it |
| Fix of the common-mode state above, at ss, 1.71 V, -40 °C and at tt, -40 °C | the regular-Vt loads, at their highest \|Vtp\| when cold, could not lift Q and QB while the slave's switch stayed on | first-stage loads of pfet_01v8_lvt (w 6 um, l 0.35 um, nf 2), which track the LVT pull-downs. On the extraction of layout 161ed83 the divider bench divides from 2.6 to 5.4 GHz with no miscount at tt, ss and ff and at ss and tt with -40 °C, and the window deck has no miscount at any of them. On the redrawn layout of 2414874 the ceiling is 5.0 GHz at the crossing and at tt with -40 °C (D2 miscounts 3 and 7 times at 5.4 GHz) and 5.4 GHz elsewhere. With its clock stopped the first stage free-runs at the crossing, at the rate of a 6.29 GHz input on 161ed83 and 6.80 GHz on 2414874, and elsewhere settles to its balanced state with all four phases at 1.26 to 1.31 V (divider bench, `signoff sim` at each corner) |
| Nominal quadrature error of 2.389° at tt and 3.211° at ss on the redrawn layout of 2414874, and 2.983° and 4.089° on a2cbff0, against 0.823° and 0.719° on 161ed83 (bench `spine`), and 5.067° and 5.023° for the worst of 30 mismatch samples at tt on 2414874 and a2cbff0 (bench `phases`, 3 and 11 of 30 over 4°) | the phase tracks couple unequally to their quadrature neighbours: on a2cbff0 I carries 2.53 fF to Q and IB 2.40 fF to QB, while I to QB and IB to Q carry 0.39 fF each. With those four set to their mean of 1.43 fF on a copy of the extraction, the spine bench gives 0.945° at tt and 1.328° at ss | not mended in the drawing; each phase track must see Q and QB (or I and IB) equally |
| The unequal coupling of the phases in the entry above, which remained in part with VSS shields between the phase tracks | the I and Q spines ran 5.3 um apart, inside the extraction's 8 um coupling halo, and coupled I to Q and IB to QB along their whole length. On each side of the axis the wires of I and Q also cross each other, while I meets QB only where a wire crosses the axis | I and IB spines at ±10.5 um and Q and QB spines at ±2.0 um, I and IB between VSS shields above the master, and between the latches IB:up next to Q and I:up next to QB, with the switch bias track beside clocks to keep the clock pair matched (layout 6e39607). I carries 0.676 fF to Q and 0.638 fF to QB, IB 0.740 fF to Q and 0.704 fF to QB, and the pairs match within 0.92 % (I, IB), 0.22 % (Q, QB) and 1.79 % (clockm, clocks). The spine bench gives 0.960° at tt and 0.994° at ss, the phases bench 3.386° for the worst of 30 samples at tt, the divider bench 2.6 to 5.4 GHz at ss and 2.6 to 5.0 GHz at ss, -40 °C, and the window deck no miscount at either. The block grows from 86.28 by 143.42 um to 86.28 by 146.62 um |
| The redrawn divider with explicit, mirrored routes and no planner (layout 6e39607: every pair within 1.8 %, each phase coupled equally to both quadrature nets, DRC and LVS clean, window deck and divider bench without a miscount at tt, ss, ff and the crossing, quadrature 0.960° and 0.994° nominal at tt and ss and 3.386° over 30 samples) held the common-mode state at ss, 1.71 V, -40 °C in the model bench's run noise_chain: I at 1.43 to 1.49 V, Q at 0.38 to 0.70 V and no D2 edge in 24 ns, with clockm swinging only 0.04 to 0.34 V | its phases carry 25.5 to 26.5 fF and clockm and clocks 31.2 to 31.8 fF, against 20.2 to 21.5 fF and 22.8 fF in the drawing with the planner, and the heavier clock nets cut the clock buffer's swing at the crossing. The same deck with the extraction of the drawing with the planner and the LVT loads divides from the first nanoseconds (hand run of the noise_chain deck at the crossing) | not kept: the drawn divider stays the script with the planner and the LVT loads (161ed83), whose pairs are within 5 % on the phases but 23.02 against 18.33 fF on clock2m and clock2s. A redraw must keep the clock nets near 23 fF |
| Hand runs of the model bench's noise_chain deck at ss, 1.71 V, -40 °C (deck of the whole CI run of 37ba5f0, each extraction in place of the divider's) gave no D2 edge in 24 ns on 6e39607 and 23 rising edges on the drawing with the planner. That drawing also held the state with the wiring capacitance of 6e39607's clock nets in place of its own, even scaled down to 24.5 fF, or with 1.74 fF from clockm to Q added alone, and it still divided with 10 % more wiring on its own clock nets | in 6e39607 each clock ran from its half of the clock buffer, below the slave, over a 13 to 18 um track, a 22 um metal4 spine across the slave and a 32 um track between the latches (31.2 and 31.8 fF), and the clock spines ran 1 um from the Q and QB spines, which coupled each clock to a phase of the other latch (clockm to Q 1.74 fF, clocks to QB 2.11 fF). With the spines moved to ±5.6 um the clocks carried 29.5 to 30.0 fF and the deck still held, and it divided once those two nets were scaled to 24.2 to 24.6 fF | each latch beside its own half of the clock buffer, the slave's below it and the master's above it turned and mirrored, each half with two fingers of 10 um between the Q and I spines, so that no clock wire crosses a row (layout a40cc99). clockm carries 24.661 fF and clocks 24.281 fF (1.57 %), clockm 0.12 and 0.10 fF to Q and QB, the phases 25.597 to 26.090 fF (I, IB 0.37 %, Q, QB 1.12 %), and each phase couples to Q and QB or to I and IB within 0.11 fF. The noise_chain deck divides from either start and with 10 % more wiring on the clocks or on the phases, and the model bench completes at ss and at the crossing (band 12, TRIM 9, 55.46° and 0.2858 ps there). The window deck has no miscount at ss or at the crossing, the divider bench gives 2.6 to 5.4 GHz at tt, at tt with -40 °C and at ss and 2.6 to 5.0 GHz at the crossing, the spine bench 0.391° at tt and 0.854° at ss, and the phases bench 3.01° for the worst of 30 samples at tt and 3.672° for the mean plus three sigma. An earlier version of this drawing missed the crossing's ceiling by one miscount of the converted D2 at 4.6 GHz within the first periods counted, which empty levels beside D2P and slave2p removed (10.75 and 11.07 fF before, 10.36 and 10.31 fF after). The block grows from 86.28 by 146.62 um to 86.28 by 163.00 um |

## 13 Logic flow

Slack in this section is at the slow library corner (ss_100C_1v60) with the
5 % derate of flow/pll_ctrl.sdc.

| Symptom | Cause | Fix |
|---|---|---|
| After the clock tree, 89 endpoints of REF62 missed setup, by up to 0.334 ns at band_q, and the flow's repair left 0.05 ns on the path from fb_total through the band search to band_q (first run of the flow, ABC's area script with the kit's adder cells) | the adders were mapped to the kit's full- and half-adder cells, which ABC can't restructure, so each 16-bit sum was a ripple chain of about 0.9 ns a bit | ABC's speed script maps the adders with the rest of the logic (ADDER_MAP_FILE left empty); no setup repair was needed after the tree, and the routed slack is 1.506 ns (bench `flow` at commit baabd5c) |
| `check_setup` in the results session failed on the reset input (bench `flow`, first runs) | rst_n had no input delay, so OpenSTA saw an unclocked input | rst_n gets an input delay of 0 against ref62, which only gives the timer a launch, and keeps its 8 ns bound with no hold check |
| Fast-corner hold slack came out at 0.0998 ns with the flow's hold margin of 0.1 ns (bench `flow`, parasitics re-extracted with the min rules) | the flow repaired hold up to its margin on its own parasitics, and the routed database, extracted again for the fast corner, sat 0.2 ps under it, which left no room | HOLD_SLACK_MARGIN 0.2 ns: 0.184 ns at baabd5c, 0.180 ns in the whole CI run of bc7e15a |
