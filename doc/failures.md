# Design failures

Each entry gives the symptom, its cause and the fix. Entries are grouped by
block, in the order the failures were met. Every figure here comes from a
schematic simulation: in section 1 from the runs of the loop bench named
there, elsewhere from the block's own deck in benches/ at tt unless another
corner is named. None comes from the model or an extracted layout.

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

## 2 Bias

| Symptom | Cause | Fix |
|---|---|---|
| A pfet_01v8 needed about 1.1 V of source-gate voltage for 5 uA, leaving no room for a cascoded mirror at ss | the regular-Vt PMOS threshold is near 1 V in the kit | every mirror and cascode uses pfet_01v8_lvt |
| The VDD/R amplifier could not reach its pass gate with an LVT PMOS input pair | a PMOS-input stage's output stops about one pair V_SG above its input | input pair made regular-Vt |
| IB_VCO came out at 68 uA for 50 uA | the source resistor was sized by the square law, with the pair in moderate inversion | source resistor raised to 17.7 kOhm |
| IREF_CP came out at 9.74 uA for 10 uA | the resistor's head resistance and the amplifier offset were left out | R_ref shortened from 68 to 66 um |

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

## 7 PFD and TSPC stages

| Symptom | Cause | Fix |
|---|---|---|
| A delayed third-stage clock (the clock delay technique of "A CMOS High-Speed Dual-Modulus Prescaler with New Flip-Flop", section 3) lowered the ss ceiling from 4.5 to 4.0 GHz and raised power by 40 % | in a divide-by-two the glitch it removes can only hold an OUT that is already low | third stage clocked directly |
| First-stage duty cycle of 47 % | weak output pull-up into about 10 fF | output pfet 1.5 um |
| Minimum UP/DN pulse of 1.1 ns, then 400 ps | weak reset-delay inverters driving eight flip-flop inputs | delay chain removed; the reset NAND and latch loop give about 210 ps |
| UP/UPB skew of 15 to 17 ps | the pass-gate leg was slower than the inverter leg | pass gate and inverter leg resized (3 to 5 ps at tt) |
| A +2 ns offset read as -6 ns at ss in the PFD bench | the DC solution started the detector with DN set | the bench clears both latches at its start |

## 8 Converters and spine buffers

| Symptom | Cause | Fix |
|---|---|---|
| Far-end duty cycle of 52.7 % at tt | a small pre-inverter slewed the driver gate | pre-inverter n2.4/p6.8 |
| No converter output at 0.10 V peak and 2 GHz at ss | the cross-coupled pair overpowered a second stage of equal strength | first and second stages raised to n1.26/p3 |
| Converter duty cycle of 48.2 % at ff | weak output PMOS | output PMOS 2.6 um |
