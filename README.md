# AGC macro

A current-mode automatic gain control macro for the baseband of a duty-cycled
low-power receiver on IHP SG13G2, built from sg13_lv devices on one 1.08 to
1.32 V rail. It takes a 1 to 10 uA peak input current from the mixer and holds
its output current near 5 uA peak, set by a reference current. Its gain core
is a linear-in-dB current-mode VGA whose law, Iout = Iin·exp(2Ic/Io), is the
fourth-order Taylor series of e^x built from four cascaded four-quadrant
multipliers of NMOS square-law cells, evaluated in nested form. A current
buffer removes the core's DC and drives the channel filter, a full-wave
detector with a log-domain filter measures the output, and a current-mode
integrator sets the control current. A self-biased generator biases every
block, and EN powers the macro down.

```
            VCM <-------------------+
                                    |
  IN ----> agc_core ---ICORE---> agc_buffer ----> OUT
 (Norton)    ^   gain core           | IDET (copy)
             | ICTL                  v
        agc_integrator <--IAVG-- agc_detector
             ^
            IREF              EN --> agc_bias --> every block
```

Every block is on transistors and the loop is closed. The gain core is drawn
by a gdstk script (``make layout``, 32,800 um², 292.6 by 112.1 um) and passes
the kit's DRC and LVS in its own configuration, signoff/core.toml, and every
bench of signoff/agc.toml simulates its extracted netlist. The other blocks
are schematics. A Verilog-A model of the macro (model/agc.va) is fitted at
each corner to runs of the blocks and compared with the extracted core's gain
law by the `model` bench (see [doc/model.rst](doc/model.rst)). The
[datasheet](doc/datasheet.rst) is the user's guide. The macro has no digital
logic: EN drives transistor switches. What is not met or not built
stands in [signoff/pending](signoff/pending), with its best figure and its
reason. `signoff` is the project's sign-off tool, and only a verdict whose
last line is `SIGNOFF PASS` is signed off.

![Layout of the gain core](doc/core_layout.png)

## Results

The figures below come from `signoff run signoff/agc.toml` inside `.ci/run`
in a fresh clone of commit 70b6994 with an empty HOME, at the corners of the
locked limits (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -20 C, worst-case
passives; ff_hot: ff, 1.32 V, 85 C, best-case passives). The core rows run at
-20 and 85 C at each corner. In every run the gain core is the netlist
extracted from its drawn layout and the other blocks are schematics; the
model rows come from the Verilog-A model fitted to those runs. The
[datasheet](doc/datasheet.rst) has the full table and the curves.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain range within 1.0 dB of a line, the core's range over a forced control sweep of 0.2 to 2.8·Io (the loop reaches only the gains between the integrator's clamps) | at least 24 dB | 32.8 dB (85 C) | 32.5 dB (ff_hot, 85 C) | met |
| -3 dB bandwidth at maximum gain | at least 10 MHz | 11.7 MHz (85 C) | 11.6 MHz (ss_cold, 85 C) | met |
| Law error with mismatch, 30 samples, at x = 0, 1.16 and 2.4, against each sample's least-squares line over x = -0.4 to 2.8 | at most 1.0 dB | 0.47 dB | | met |
| Settled amplitude, 1 to 10 uA | ±1.4 dB | -0.16 to -0.03 dB | -0.38 dB (ff_hot) | met |
| Settled amplitude at mid-span, typical | ±0.1 dB | -0.081 dB | | met |
| Settled amplitude, 10 mismatch samples at 1 and 10 uA, tt | ±1.4 dB | -1.16 to +0.88 dB | | met |
| IDET's DC with mismatch, 3 sigma | at most 0.3 uA | 2.49 uA (1 uA) | | missed |
| Supply current at mid-span | at most 1.0 mA | 0.75 to 0.78 mA | | met |
| Enable to within 1 dB | at most 10 us | 5.0 us | 6.75 us (ss_cold) | met |
| Settling after a 1 to 10 uA step | at most 5 us | 3.0 us | 4.25 us (ss_cold) | met |
| Overshoot after the step | at most 1.0 dB | 0.0002 dB | 0.013 dB (ff_hot) | met |
| Power-down current into VDD, IREF flowing | at most 1 uA | | 0.31 uA (ff_hot) | met |
| Phase margin of the local loops | at least 45 deg | 68.7 deg | 66.0 deg (ff_hot) | met |
| VCM replica's loop gain | at least 5 | 9.2 | 7.6 (ff_hot) | met |
| Start-up after a supply ramp, from the ramp's end to the master current's first rise through half its final value (0 when already past), not the bias lines' settling, which takes longer | at most 5 us | 0.57 us | 1.01 us (ss_cold) | met |
| Model against transistors, gain law | at most 0.5 dB | 0.038 dB | 0.079 dB (ff_hot) | met |
| THD at mid-span (stretch) | below 1% | 0.82% | | met |
| Gain range within 0.5 dB (stretch) | at least 30 dB | 31.8 dB (-20 C) | 26.0 dB (ff_hot, 85 C) | missed |

`.ci/run` on commit 70b6994, in a fresh clone with an empty HOME, passed
(exit 0) in 1,273 s (21 minutes) on 8 cores, within the aim of 30 minutes.
Its verdicts: `SIGNOFF OPEN agc` (the one missed binding row above stands in
signoff/pending) and `SIGNOFF PASS core`. The AC benches start their
operating points from converged node voltages (`make nodesets`), which cut
each one from about 1,000 Newton iterations to a few.

The drawn core measures 292.6 by 112.1 um (32,800 um², the LVS check's
figure). signoff/core.toml holds it to DRC, LVS and extraction and to one row
on the core alone: its bandwidth at maximum gain, fed by ideal bias
stand-ins, 11.3 MHz at tt, 85 C and 11.2 MHz at ff_hot, 85 C (same CI run). `make kitrules` finds its worst LU.b tie
distance at 6.0 um (limit 20 um) and its least wide-line space at 0.80 um on
Metal2 to 5 (limits 0.24 and 0.6 um).

Three planted faults are caught by `signoff run`: a tie strip cut short in
the core's layout (drc), the bias generator's start-up switch on the enable
line of the wrong polarity (the start-up row), and a detector level-shift
sink drawn 6 um wide against its 4 um diode (the model's settled level, at
every corner).

The crossings of the specification's ranges are in
[doc/crossings.rst](doc/crossings.rst), run on commit 94abcb5. Each block's
shortest bench and the whole loop at mid-span ran at ss and ff at 1.08 V and
both ends of the temperature range, with worst- and best-case passives. Every
binding row is met there; the stretch rows and the typical mid-span level, a
row set at tt alone, are printed as missed. The input follower's loop at ff,
85 C, 1.08 V with worst-case passives has a gain of 1.75 at 1 kHz and 111
degrees of margin. The 1 to 10 uA step ran at all 24 crossings of tt, ss
and ff, -20 and 85 C, 1.08 and 1.32 V and both passive corners, and settles
within 4.5 us at each (slowest at ss and tt, 85 C, 1.08 V with worst-case
passives) with at most 0.06 dB of overshoot.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its OSDI
models, OpenVAF on the path (for the Verilog-A model), KLayout's Python module
in `$PYTHON_EXE` (for the kit's PCells), a Python 3.11 `python3`, and
`signoff`, the project's sign-off tool. The
Makefile makes its own Python environment in build/venv from
`requirements.txt`. Only a verdict whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

The main job runs the whole loop at the typical corner, prints its figures and
writes the settling and law plots into build/main:

    make main

The tests run the measurement tests with pytest, draw the core and measure
its kit rules, then run `signoff run` on each configuration in signoff/, then
print the pending list:

    make test

`.ci/run` installs what it uses and calls `make test`.

Other targets: `make plots` remakes the datasheet's plots in doc/ from a run of its own at every corner (or, with `PLOTRUN=build/signoff/agc`, from the last signoff run), `make layout`
draws the core into build/gds/agc_core.gds, `make layout-png` remakes
doc/core_layout.png, `make kitrules` measures LU.b and the wide-line spacing
on the drawn core, `make shares` runs the law with mismatch on one device
group at a time, and `make crossings` runs the block benches at four
crossings of the specification's ranges and the input step at all 24, and
writes doc/crossings.rst. `make
model-sweeps` fits the Verilog-A model at each corner and writes its long
sweeps (settled output, steps and enable time against input) into doc/model,
and `make model-compare` runs the model's loop beside the transistor
amplitude, step and enable benches at tt and writes doc/model/compare_tt.csv.
`make nodesets` runs the core stimulus's operating point at tt and at ss_cold
and writes benches/core_nodesets.inc and benches/integrator_nodesets.inc, the
starting guess of the AC benches' operating points; run it again after a
change to a block, since a stale guess only makes those points slower.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, agc_top.spice wires them. agc_core.spice is typed out by agc_core_netlist.py |
| layout/ | the gain core's drawing (gdstk, the kit's PCells through KLayout) and the kit-rule measurement |
| benches/ | ngspice testbenches, named as in signoff/agc.toml, the crossings configuration (written by scripts/crossings.py), and the model's block benches (benches/model) |
| agc/ | measurements (agc.measure), bench figures (agc.post), the loop equations (agc.loop), the model's fit (agc.model_fit) and bench (agc.model_bench), and the AC benches' starting guess (agc.nodesets) |
| model/ | the Verilog-A model of the macro |
| scripts/ | gm/ID tables (gmid.py, `make gmid`), plots, mismatch shares, crossings, the model's sweeps and comparison, and the AC benches' starting guess (nodesets.py) |
| signoff/ | the macro's configuration (agc.toml), the drawn core's (core.toml), the locked limits and the pending list |
| doc/ | the datasheet, architecture, design review, design failures, crossings, the model (model.rst) and its sweeps (doc/model), and the datasheet's plots |
| tests/ | pytest tests, small layout cases in tests/cases, the planted faults in tests/faults |

The gm/ID tables (`make gmid`) sweep sg13_lv nmos and pmos at tt, ss at
-20 C and ff at 85 C from L = 0.13 to 10 um, and the size comments in the cells
cite them. The interfaces between the blocks (bias lines, current directions,
node voltages) are in [doc/architecture.rst](doc/architecture.rst).
