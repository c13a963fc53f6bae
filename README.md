# yerquadpll

yerquadpll is a 4.0 GHz integer-N charge-pump PLL with a quadrature phase
generator on SKY130, the clock IP of a PHY base die. It multiplies a 125 MHz
reference by 32 in an LC oscillator and hands four 2.0 GHz phases (I, IB, Q,
QB) to the PHY clock spine. It runs from 1.8 V ±5 % over −40 to 105 °C.
Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
 REF 125 MHz ─┬─► pfd ─UP/DN─► cp ─► VCTL ─► vco + coil 4.0 GHz ─► quaddiv ─I,IB,Q,QB 2 GHz─► cml2cmos x4 ─► spinebuf x4 ─► spine
              │    ▲            ▲ TRIM   │ lpf    ▲ BAND               │ D2 1 GHz
              │    │            │        │ ladder │                    ▼
              │    └── FB 125 MHz ◄── tspc_div2 x3 ◄──────────── cml2cmos
              ▼                    │
        tspc_div2 ─► REF62         └─► (inverted FB) tspc_div2 ─► FB62
                      bias: beta multiplier and VDD/R currents for every block
```

## 1 Results

The table gives the figures of the closed loop at the typical corner (tt,
1.80 V, 27 °C). Each names the run of the `loop` bench that made it; every
block is the schematic (with estimated wire loads), none is extracted yet.
The oscillator and divider in run `settle` are behavioural, fitted to this
corner's oscillator runs, because a whole-transistor settling run would
cost over an hour a corner (section 3).

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Settling from preset VCTL and a 0.5 ns phase error | 588 ns | at most 2000 ns | `settle` | schematic: bias, PFD, pump and filter; fitted oscillator and /32 |
| Edge spacing, peak to peak, last 64 reference cycles | 0.36 ps | at most 10 ps | `settle` | as above |
| Feedback periods not equal to 32 oscillator periods, 10 cycles | 0 | 0 | `lock10` | schematic, whole PLL |
| Supply power in lock, spine buffers into their loads | 21.9 mW | at most 40 mW | `lock10` | schematic, whole PLL |
| VCTL change over 10 cycles with FB 20 ps late, less the on-time run's | −6.2 mV | sign and size against the model (pending) | `lock10`, `lock10_ontime` | schematic, whole PLL |
| Nearest FB62 edge to a REF62 rising edge | 3.91 ns | | `lock10` | schematic, whole PLL |

The same runs at ss (1.71 V, 105 °C) and ff (1.89 V, −40 °C), also on the
schematic, settle in 812 ns and 444 ns, hold within 0.30 and 0.48 ps,
count no error and correct by −7.3 and −6.4 mV. At every corner the band,
trim and start VCTL come from that corner's runs `vco_band*`, `vco_sweep`
and `vco_check` (schematic; tt: band 8, TRIM 10, VCTL 0.744 V, |Kvco|
105 MHz/V secant and 107 MHz/V tangent). All these figures were read from
a whole `signoff run` of this tree on a clean clone.

Rows of the specification not yet met or not yet built are listed, with
their reasons, in `signoff/pending`. The two stretch rows (jitter at
typical, static phase error) have no bench yet; sign-off prints them as
not measured. Random jitter and phase noise are not given: ngspice
transients are noiseless, and the noise estimate comes with the loop model.

The lock transient of run `settle` and the tuning curve of the chosen band
at tt are plotted in `doc/lock_transient.png` and `doc/tuning.png`,
written by `doc/plots.py` from a loop bench run folder. The VCTL ripple in
the first plot is the pump's switching at each reference edge.

## 2 Use

The closed loop at the typical corner, with its figures printed:

    make loop

The tests, as CI runs them (unit tests of the measurement code, then the
whole sign-off and the pending list):

    make test

A block's own deck at one corner, for example the oscillator at ss:

    make bench BLOCK=vco CORNER=ss

## 3 Sign-off

The project needs the `signoff` command, with ngspice 45, the SKY130 kit
under `$PDK_ROOT`, Python 3 with NumPy, and GNU make. `signoff run
signoff/yerquadpll.toml` judges every row of the specification at the tt,
ss and ff corners. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The `loop` bench (`benches/loop.py`) runs once a corner. It measures the
oscillator with its real loads, takes the band as the calibration would
(the lowest band whose frequency at 0.30·VDD clears 4.000 GHz by 20 MHz),
the start VCTL for 4.000 GHz and the pump trim from the V_L-to-V_H secant.
Run `settle` closes the loop from that VCTL with REF leading by 0.5 ns,
and run `lock10` starts the whole PLL in lock with FB 20 ps late. Run
`lock10_ontime` repeats it with FB on time: the whole PLL runs slightly off
the frequency that the oscillator runs give for the same VCTL, and the VCTL
drift that this leaves is taken off the correction. The
whole-transistor step cost was measured on a 50 ns whole-loop run at tt
(the `lock10` deck cut to 50 ns, every block on transistors): 15.8 ms a
step, 10,089 steps at TMAX 5 ps in 160 s of CPU. A 1.5 µs settling run
would take about 79 minutes, over the 30 minutes that allow it, so the
two-run form is used. The bench prints the CPU time of every run and the
cost of a step in `lock10` (`ms_per_step`).

## 4 Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | findings against the plan, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `signoff/pending` | rows, cells and faults not yet met or built |
| `doc/plots.py` | writes the two plots from a loop bench run folder |

## 5 Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, `pll.spice` top level, `coil.spice` |
| `benches/` | block decks, the loop bench and its measurement code, corner headers |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review, failure notes |
