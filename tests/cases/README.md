# Test cases

| File | What it holds | Written by |
|---|---|---|
| `model_tt.parameters` | The real-number model's figures at the typical corner, from block runs of the extracted core and the schematic sampler and fine array. The sequencer's testbench runs on it. | `benches/model_linearity.py` (`after.parameters` of `signoff sim signoff/hawsegsar.toml model_linearity --corner tt --samples 0`), copied unchanged |
| `directed_offsets.json` | Amplifier output offset and comparator offset forced to 3 sigma of the same sign, each sign in turn. `model_linearity` runs both at ss_cold and ff_hot. | Typed in from the mismatch rows' sigmas |

The model's `load` reads every word as a key or a value, so a parameter file must stay free of comments.
