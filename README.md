# hawsegsar

hawsegsar is a 10-bit, 2 MS/s differential subranging SAR ADC in IHP SG13G2 for the baseband of a low-IF
receiver. A 4-bit coarse capacitive DAC samples the input, a fast open-loop differential pair with a gain near
4 amplifies the residue, and a 7-bit fine capacitive DAC samples the amplifier output and resolves it. The
amplifier is deliberately nonlinear. Its output range is split into 8 segments, and each segment has an offset
code and a slope code that the sequencer finds by its own binary search against precise endpoint inputs. One
StrongARM comparator makes every decision, and one SystemVerilog sequencer runs one search engine for
conversion and for both calibration searches.

```
 vinp,vinn ─►[ sampler: TG bottom-plate switches, 4-bit coarse CDAC ]──coarse top plates──►[ residue_amp ]──┐
 vrefp,vrefn,vcmt ─┘      ▲ track, hold_top, coarse[3:0], centre                   ibias ─┘  gain ≈ 4    │ A(u)
                          │                                                                             ▼
 clk ──►[ sequencer (SV) ]┼── follow, reset_top, seg[2:0], bit[3:0], offset[8:0], slope[6:0] ──►[ fine_dac: 7 bits, offset and slope trims ]
              ▲           │                                                                             │ fine top plates
              └─ decision ◄┴─────────────────────────────────────────────[ comparator: StrongARM + SR latch ]◄┘
```

## Results

Every figure below comes from the schematics (xschem netlists with junction areas and estimated wire loads)
in ngspice with the kit's models. No block is drawn yet, and the real-number model does not exist yet. The
bench names are those of `signoff/hawsegsar.toml`; `signoff sim signoff/hawsegsar.toml BENCH --corner C`
repeats a run.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Segment-7 conversions after self-calibration, largest error | ±1.5 LSB | 0 LSB | 0 LSB | 0 LSB | `selfcal` |
| Fine top plates' common mode at the fine-phase decisions | 0.6 to 0.8 V | 0.750 V | 0.812 V | 0.679 V | `selfcal` |
| Analog power at 2 MS/s (vdd, vrefp, vrefn, vcmt, ibias) | ≤ 0.7 mW | 0.357 mW | | | `power` |
| Segment-7 conversions with codes from the Python calibration equations | ±1.5 LSB | 0 LSB | 0 LSB | 0 LSB | `segment7` |
| Amplifier output at the fine sample against its DC curve, fine_dac as load | ≤ 0.2 mV (block run), 2 mV (row) | 0.067 mV | 0.370 mV | 0.038 mV | `amp_agreement` |
| Residue amplifier gain at zero input | 3.1 to 5.5 | 4.08 | 4.90 | 3.44 | `amp_curve` |
| Comparator decision time for 1 mV | ≤ 8 ns | 0.63 ns | 1.38 ns | 0.43 ns | `comparator_decide` |
| Sampling gate R_on, worst over 0.2 to 1.0 V | ≤ 120 Ω | 36 Ω | 104.9 Ω | 23 Ω | `sampler_ron` |
| Top-plate hold switch, one side | ≤ 150 Ω | 78 Ω | 131 Ω | 55 Ω | `sampler_ron` |
| Fine LSB at the amplifier output | 6.25 mV | 6.26 mV | 6.22 mV | 6.30 mV | `fine_dac_steps` |

The `selfcal`, `power`, `segment7` and `amp_agreement` figures are from the CI runs of `signoff run` on this
commit's schematics; the block figures are from `signoff sim` runs of the same schematics, and the block rows
of the design review (R_on, switch order, decision time) are judged in the same CI run. All
three selfcal runs calibrated every segment with no trim at a rail. The common mode at ss_cold is 12 mV above
the plan's budget and is listed in `signoff/pending`. The `segment7` and `amp_agreement` figures are printed
under names of their own (`max_error_schematic_lsb`, `max_error_schematic_mv`), because their rows ask for the
real-number model and the extracted core, which do not exist yet; those rows stay open until then.

The rows of the specification that need the real-number model (INL, DNL, offset, SNDR, SFDR), the drawn and
extracted core, and the sequencer's OpenROAD flow are not built yet. They are listed in `signoff/pending`, and
`signoff run` prints them as open. A whole CI run (`.ci/run`, build, tests and `signoff run`) took 951 s of wall time on 8 cores; the longest single run is `selfcal` at one corner, about 16 minutes.

## Use

On a fresh machine of this project's kind (IHP SG13G2 under `$PDK_ROOT`, xschem, ngspice 45 with d_cosim,
Icarus Verilog 13 and `signoff` installed), from the repository's root:

    make selfcal     # builds the netlists and the sequencer, then calibrates and converts at the typical corner
    .ci/run          # installs the Python packages, builds everything and runs `make test`

`make test` is the test command. It runs the project's own tests (`pytest tests`) and then `signoff run` on
every configuration in `signoff/`. Every ngspice run goes through signoff, whose start-up file sets one
thread (`num_threads=1`), and the benches use fixed inputs and no random sources.

The project needs `signoff`, the machine's sign-off command, which judges every row of the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict
is SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/*.sch` | Leaf cells as xschem schematics: sampler, residue_amp, fine_dac, comparator |
| `spice/hawsegsar.spice` | The analog core, hand-written SPICE above the leaf cells |
| `rtl/sequencer.sv` | The sequencer (synthesisable SystemVerilog) |
| `benches/` | ngspice decks, their d_cosim wrappers and the scripts that drive or read them |
| `hawsegsar/` | Python measurements and calibration equations |
| `tests/` | The project's tests; `tests/cases` holds inputs written here, `tests/fixtures` files taken from elsewhere |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and figures |
