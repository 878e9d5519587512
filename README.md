# hawsegsar

hawsegsar is a 10-bit, 2 MS/s differential subranging SAR ADC in IHP SG13G2 for the baseband of a low-IF
receiver. A 4-bit coarse capacitive DAC samples the input, a fast open-loop differential pair with a gain near
4 amplifies the residue, and a 7-bit fine capacitive DAC samples the amplifier output and resolves it. The
amplifier is deliberately nonlinear. Its output range is split into 8 segments, and each segment has an offset
code and a slope code that the sequencer finds by its own binary search against precise endpoint inputs. One
StrongARM comparator makes every decision, and one SystemVerilog sequencer runs one search engine for
conversion and for both calibration searches.

```
 vinp,vinn ─►[ sampler: bootstrapped NMOS switches, 4-bit coarse CDAC ]─coarse top plates─►[ residue_amp ]──┐
 vrefp,vrefn,vcmt ─┘      ▲ track, hold_top, coarse[3:0], centre                   ibias ─┘  gain ≈ 4    │ A(u)
                          │                                                                             ▼
 clk ──►[ sequencer (SV) ]┼── follow, reset_top, seg[2:0], bit[3:0], offset[8:0], slope[6:0] ──►[ fine_dac: 7 bits, offset and slope trims ]
              ▲           │                                                                             │ fine top plates
              └─ decision ◄┴─────────────────────────────────────────────[ comparator: StrongARM + SR latch ]◄┘
```

## Results

Three kinds of figure appear below. Transistor figures are from ngspice with the kit's models: the sampler and
the fine array from their schematics (xschem netlists with junction areas and estimated wire loads), and the
core, the residue amplifier and the comparator drawn together, from its layout extracted by Magic for
capacitance. Model figures are from the real-number SystemVerilog model (`model/analog_model.sv`), driven by
the unchanged sequencer, whose every parameter comes from block runs of the same cells at the same corner and
mismatch sample. The bench names are those of `signoff/hawsegsar.toml`, and
`signoff sim signoff/hawsegsar.toml BENCH --corner C` repeats a run. Every figure is from the CI run of
`signoff run` on a clean clone (`.ci/run`) of revision 98d0705, the first with the 128 µm² coarse unit. INL, DNL and offset are the worst of the ten
fixed-seed mismatch samples that the rows run at each corner. Each corner is calibrated at its own supply and
temperature, and the calibration codes hold only there. The converter must be recalibrated after either
changes, because codes held across the ranges miss the INL limit.
INL and DNL after calibration are read from
transitions sampled every 1/32 LSB wherever one could set a worst figure: the scan is dense near every segment
boundary, and dense scans at the same trims then cover every other transition that its coarser reading leaves
in doubt. The model's noise still moves a worst figure between runs with other noise draws: two such scans
of `tests/cases/model_tt.parameters` gave a worst INL of 0.26 and 0.42 LSB. Each block of a sample (sampler, fine array,
core) draws its mismatch from a seed of its own, and a sample number gives the same capacitor draws at every
corner, so the three corners share their draws.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| INL after calibration, code density, worst of 10 samples (model) | ±1.0 LSB | 0.58 LSB | 0.61 LSB | 0.68 LSB | `model_linearity` |
| DNL after calibration, most negative of 10 samples (model) | ≥ -0.9 LSB | -0.50 LSB | -0.41 LSB | -0.53 LSB | `model_linearity` |
| Offset after calibration, best-fit line at mid-scale, worst of 10 samples (model) | ±2 LSB | -0.17 LSB | -0.15 LSB | -0.18 LSB | `model_linearity` |
| MSB transition error T[512] - 512 after calibration, worst of 10 samples (model) | | -0.20 LSB | -0.27 LSB | -0.27 LSB | `model_linearity` |
| SNDR, -1 dBFS near Nyquist, 2 MS/s (model; amplifier noise from .noise, comparator noise the larger of its .noise estimate and 0.6 mV) | ≥ 55 dB | 59.19 dB | 59.70 dB | 59.04 dB | `model_tone` |
| The same with the comparator's .noise estimate alone (model) | | 60.40 dB | 60.48 dB | 60.17 dB | `model_tone` |
| SFDR, same tone (model, stretch) | ≥ 66 dB | 82.0 dB | 82.7 dB | 78.9 dB | `model_tone` |
| SNDR at 3 MS/s, from 48 MHz block runs (model, stretch) | ≥ 52 dB | 59.06 dB | 57.89 dB | 58.95 dB | `model_tone` |
| Segment-7 conversions with the model's calibration codes, after a warm-up conversion | ±1.5 LSB | 0 LSB | 0 LSB | 0 LSB | `segment7` |
| Model against the extracted core, amplifier output at the fine sample | ≤ 2 mV | 0.067 mV | 0.274 mV | 0.025 mV | `amp_agreement` (core) |
| Extracted core's amplifier output at the fine sample against its settled value, fine array as load, largest over ±60 mV | 0.2 mV budget | 0.069 mV | **0.422 mV** | 0.036 mV | `amp_agreement` (core) |
| Whole converter against the model's sampler, coarse top plates 0.2 ns before the fine sample, 15 inputs at and between the block run's points of codes 0, 8 and 15 | ≤ 0.03 LSB | 0.012 LSB | 0.012 LSB | 0.015 LSB | `segment7` |
| The same against a model without the sampling error (the row no longer rejects it, see below) | | 0.005 LSB | 0.014 LSB | 0.007 LSB | `segment7` |
| Sampler's track and hold, -1 dBFS at 952 kHz: HD2 | ≤ -72 dBc | -124.7 dBc | -104.1 dBc | -133.6 dBc | `model_tone` |
| The same: HD3 | ≤ -72 dBc | -110.0 dBc | -104.5 dBc | -114.3 dBc | `model_tone` |
| The same: SFDR | ≥ 72 dBc | 108.4 dBc | 104.1 dBc | 111.6 dBc | `model_tone` |
| Segment-7 conversions after a calibration of the segments that its inputs can meet | ±1.5 LSB | 0 LSB | 0 LSB | 0 LSB | `selfcal` |
| The same at ff, 1.08 V, 85 °C | ±1.5 LSB | | | 0 LSB | `selfcal` |
| The same with mismatch, two fixed-seed samples at ss_cold | ±1.5 LSB | | 0 LSB, 1 LSB | | `selfcal` |
| Analog power at 2 MS/s (vdd, vrefp, vrefn, vcmt, ibias) | ≤ 0.7 mW | 0.363 mW | | | `power` |
| Fine top plates' common mode at the fine-phase decisions | 0.6 to 0.8 V | 0.789 V | 0.837 V | 0.735 V | `selfcal` |
| The same in the fine array's block run, where the model takes the comparator's fine-phase offset | within 10 mV of the above | 0.790 V | 0.838 V | 0.736 V | `segment7` |
| Residue amplifier gain at zero input | 3.1 to 5.5 | 4.11 | 4.94 | 3.48 | `amp_curve` |
| Residue amplifier time constant, 0.8 pF load | ≤ 2.4 ns | 2.17 ns | 2.30 ns | 2.04 ns | `amp_step` |
| Comparator decision time for 1 mV | ≤ 8 ns | 2.46 ns | 3.45 ns | 2.15 ns | `comparator_decide` |
| Comparator offset with mismatch, sigma of 30 samples (0.6 / 0.8 V common mode) | ≤ 3 mV | 2.38 / 2.55 mV | 2.38 / 2.55 mV | 2.39 / 2.52 mV | `core_offsets` |
| Amplifier input offset with mismatch, sigma of 30 samples | | 1.61 mV | 1.64 mV | 1.59 mV | `core_offsets` |
| Amplifier output offset, mean ± 3 sigma | ±4 LSB (fine) | -3.39 to 3.00 | **-4.14** to 3.67 | -2.83 to 2.49 | `core_offsets` |
| Offset trim needed at the segment-0 start, worst of 30 samples | ≤ 24 of 32 LSB | 4.3 LSB | 11.6 LSB | 6.7 LSB | `core_offsets` |
| Sampling switch R_on, worst over 0.2 to 1.0 V | ≤ 120 Ω | 18 Ω | 26 Ω | 15 Ω | `sampler_ron` |
| Hold path between the top plates | ≤ 150 Ω | 57 Ω | 83 Ω | 52 Ω | `sampler_ron` |
| Sampling error, largest | ≤ 0.25 LSB | 0.022 LSB | 0.045 LSB | 0.032 LSB | `sampler_track` |
| Top plates' least headroom below vdd | ≥ 20 mV | 170 mV | 41.0 mV | 291 mV | `sampler_track` |
| Top plates' common-mode step at release | ≤ 15 mV | 6.5 mV | 4.5 mV | 6.4 mV | `sampler_track` |
| The same at ff, 1.08 V, 85 °C | ≤ 15 mV | | | 9.3 mV | `sampler_track` |
| Fine LSB at the amplifier output | 5.94 to 6.56 mV | 6.255 mV | 6.219 mV | 6.300 mV | `fine_dac_steps` |
| Coarse MSB step error with MIM mismatch, sigma of 30 samples | ≤ 0.22 LSB | 0.159 LSB | | | `coarse_levels` |
| Largest coarse level error with MIM mismatch, mean + 3 sigma | ≤ 0.7 LSB | 0.42 LSB | | | `coarse_levels` |
| Fine step error with MIM mismatch, worst of 10 samples | ≤ 0.5 LSB | 0.045 LSB | | | `fine_steps` |
| Sequencer bench on the model, failing groups | 0 | 0 | | | `sequencer` |
| Sequencer outputs unknown after reset, in Icarus | 0 | 0 | | | `sequencer` |
| Sequencer after the stock OpenROAD flow at 48 MHz: setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 2.41 / 0.13 ns | | | `flow` |
| Routing DRC, antenna and unrouted nets | 0 | 0 | | | `flow` |

Every model calibration in CI ended with no trim at a rail, also in the directed cases that force both
offsets to 3 sigma, at every corner (CI run of 98d0705). Over 100 capacitor draws a corner (model,
`make linearity-draws` of 445b061) every draw at tt and ff_hot keeps a fifth of each limit to spare: the worst
INL is 0.66 and 0.74 LSB (±0.8 LSB leaves a fifth of ±1.0), the worst DNL -0.56 and -0.59 LSB (-0.72 LSB
leaves a fifth of -0.9), and the directed cases reach 0.65 LSB and -0.59 LSB (`doc/corners.rst`). The coarse
unit was doubled to 128 µm² for that margin. With 64 µm² three ff_hot draws kept less than a fifth (worst INL
0.855 LSB, about half of it the coarse levels' mismatch) and a directed case reached -0.750 LSB of DNL. The
larger unit adds 2447 µm² of MIM capacitance and doubles the sampling capacitance to 3.1 pF a side
(`doc/design_notes.rst`). The 16 DC inputs of `make model-agreement`, one in each coarse code, convert to the
ideal code on transistors and on the model, each after its own full calibration, at tt and ss_cold
(`doc/corners.rst`).

The sampler check (`sampler_conversion_error`) compares the whole converter's coarse top plates with the
model's sampler. With the 64 µm² unit a model without the sampling error read 0.035 to 0.057 LSB there and
failed the row. With 128 µm² the error that the model adds is 0.011 to 0.017 LSB, and a model without it reads
0.005 to 0.014 LSB, inside the row and at tt and ff_hot closer to the transistors than the model with it. The
row therefore bounds the model's sampling error but no longer shows that the model carries it (design review
C2).

Every selfcal run calibrated the offsets of segments 0, 1, 2, 4, 6
and 7 and the slopes of segments 0 and 7 (offset mask 8'hd7, slope mask 8'h81), with no trim at a rail. Those
are the segments that its inputs can meet: its two top inputs lie within the coarse decision's error budget of
the coarse 5/6 transition, and as coarse 6 they search segments 4, 2 and 1 and convert in segment 0. The block runs at the crossings of the ranges, the long sweep on
transistors (full calibration, then every segment of three coarse codes, all 24 inputs at their ideal code)
and the near-Nyquist comparison of the transistors with the model, both run on the 64 µm² unit, are in
`doc/corners.rst`. The datasheet
(`doc/datasheet.rst`) has every offset and error before and after calibration, the spectrum, power by source
and area.

![INL and DNL of the model at tt](doc/figures/model_inl_dnl.png)

![Worst INL and DNL of 100 draws a corner](doc/figures/linearity_draws.png)

The core is 5299 µm² (about 59 by 89 µm). It passes the kit's KLayout DRC with no error and Magic and Netgen's
LVS (`signoff run signoff/core.toml`). The amplifier (left) sits in a guard ring with its 1:10 tail mirror at
the bottom, its input pair as a common-centroid quad and its two load resistors interleaved with dummies. The
comparator (right) has its input pair as a common-centroid quad and its latch mirrored about one axis.

![Layout of the core](doc/figures/core_layout.png)

Open items are listed in `signoff/pending`, and `signoff run` prints them as open: the amplifier's output offset
with mismatch at ss_cold, the budgets that the crossings miss (the fine phase's common mode and the fine
array's load), the amplifier's settling at the fine sample at ss_cold, the bootstrap devices' stress until the
sampler is drawn, the bootstraps' droop in a long idle, and CI's time. The first frame after reset is not valid,
a calibration frame included, because the sampling switches' bootstraps charge in the first hold. One
conversion must be made and discarded after reset before the converter calibrates.

A whole CI run (`.ci/run` on a clean clone: build, tests and `signoff run` on both configurations at once)
took 1826 s of wall time and 235 CPU minutes on 8 cores for revision 98d0705, and 1755 s and 226 minutes for
74e90cf, 1871 s and 226 minutes for 5feffb9 and 1981 s and 256 minutes for 6edc5a4 before it, against the 30
minutes and 200 CPU minutes that CI aims at: the wall time is met in one run of four and the CPU time in
none, and both are listed. `doc/corners.rst` has each bench's minutes and where they go: the 30 samples of
`model_linearity` take 67 minutes, two thirds of it the sampler's block run, the six `selfcal` runs 59 and the
three `segment7` runs, which convert the sampler check's inputs too, 51.

## Use

On a fresh machine of this project's kind (IHP SG13G2 under `$PDK_ROOT`, xschem, Magic, ngspice 45 with
d_cosim, Icarus Verilog 13, Verilator 5 and `signoff` installed), from the repository's root:

    make selfcal       # builds the netlists, the core's layout and the sequencer, then calibrates and converts at tt
    .ci/run            # installs the Python packages, builds everything and runs `make test`
    make crossings     # outside CI: block benches at the crossings of the ranges, selfcal at two of them
    make long-sweep    # outside CI: full calibration on transistors at tt, then every segment of three coarse codes
    make model-agreement  # outside CI: full calibration, then 16 DC inputs on transistors and on the model, at tt and ss_cold
    make near-nyquist  # outside CI: a near-Nyquist tone on transistors against the model
    make flow          # the sequencer through the stock OpenROAD flow (also a CI bench)
    make model-plots   # redraws the model's INL, DNL and spectrum plots
    make linearity-draws  # outside CI: INL and DNL over 100 capacitor draws at tt and ff_hot, and their distributions
    make core-picture  # redraws doc/figures/core_layout.png from the layout

`make test` is the test command. It runs the project's own tests (`pytest tests`) and then `signoff run` on
every configuration in `signoff/`, all at once, each log printed whole when its run ends; any failure fails
the target. Every ngspice run goes through signoff, whose start-up file sets one thread (`num_threads=1`). The
benches use fixed inputs and no random sources, mismatch runs use signoff's fixed seeds (each block run of a
sample with a seed of its own derived from the sample's), and the model's noise draws are seeded from them. The Python packages are pytest, numpy (the
measurements), matplotlib (the plots) and klayout (the EXTBlock step of the layout and its picture). The model's
bench is compiled once by Verilator (`make model`), which runs it about sixty times faster than Icarus Verilog
with the same codes (`tests/test_model_simulators.py` holds the two to it), and the flow uses OpenROAD-flow-scripts as installed under `$FLOW_HOME`.

The project needs `signoff`, the machine's sign-off command, which judges every row of the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict
is SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/*.sch` | Leaf cells as xschem schematics: sampler, residue_amp, fine_dac, comparator |
| `spice/hawsegsar.spice`, `spice/core.spice` | The converter's analog part and the core (residue amplifier and comparator), hand-written SPICE above the leaf cells |
| `scripts/core_layout.tcl` | The core's layout, drawn by Magic from the kit's device generators (`make layout`) |
| `rtl/sequencer.sv` | The sequencer (synthesisable SystemVerilog) |
| `model/analog_model.sv` | The real-number model of the analog path, which the sequencer drives in the model's benches |
| `scripts/flow/` | The sequencer's settings and constraints for the stock OpenROAD flow (`benches/flow.py` runs it) |
| `benches/` | ngspice decks, their d_cosim wrappers and the scripts that drive or read them; `benches/model` holds the block-run decks that the model takes its figures from, `benches/mismatch` the mismatch decks and `benches/crossings.toml` the crossing corners |
| `hawsegsar/` | Python that drives the block runs (`characterise.py` runs them all for one corner and sample), the model runs, measurements (INL, DNL, spectrum, harmonics) and calibration equations |
| `scripts/ci_cost.py` | Minutes of each bench in a signoff run, from its run folders |
| `tests/` | The project's tests; `tests/cases` holds inputs written here, `tests/fixtures` files taken from elsewhere |
| `signoff/` | The signoff configurations (`hawsegsar.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and figures |
