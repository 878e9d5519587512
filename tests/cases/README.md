# Test cases

| File | What it holds | Written by |
|---|---|---|
| `model_tt.parameters` | The real-number model's figures at the typical corner, from block runs of the extracted core and the schematic sampler and fine array. The sequencer's testbench runs on it. | `benches/model_linearity.py` (`after.parameters` of `signoff sim signoff/hawsegsar.toml model_linearity --corner tt --samples 0`), copied unchanged |
| `model_tone_tt.parameters` | The model's figures at the typical corner for a 3 MS/s tone, with the sampler's track delay. `tests/test_model_simulators.py` runs a tone on it in Verilator and in Icarus. | `benches/model_tone.py` (`tone_3msps.parameters` of `signoff sim signoff/hawsegsar.toml model_tone --corner tt --samples 0`), copied unchanged |
| `directed_offsets.json` | Amplifier output offset and comparator offset forced to 3 sigma of the same sign, each sign in turn. `model_linearity` runs both at every corner (at ss_cold and ff_hot alone before the model ran in Verilator). | Typed in from the mismatch rows' sigmas |
| `selfcal_paths.json` | The comparator's coarse-phase offset forced to 3 sigma of each sign for selfcal's four inputs, with the masks that selfcal writes and the older partial masks. `tests/test_selfcal_paths.py` converts them on the model with `model_tt.parameters`. | Typed in from the mismatch rows' sigma at ss_cold |
| `sampler_check.json` | The block run's k and sampling-error points with the whole converter's top-plate readings at the 15 inputs of the sampler check, which `segment7` converts after its own four, at tt, ss_cold and ff_hot (schematic sampler and fine array, extracted core, no mismatch), recorded on the 64 µm² coarse unit before it was doubled. The test of the row reads them against its limit. | `benches/segment7.py` (`sampler_check.json` of `signoff sim signoff/hawsegsar.toml segment7 --corner CORNER --samples 0 --out DIR`), gathered by `scripts/sampler_check_case.py` |
| `agreement_inputs.json` | The 16 DC inputs of `model_agreement`, which the transistors and the model both convert after their own full calibration: one in each coarse code c, in segment c mod 8, half an LSB from a code edge and 1.5 LSB inside the segment (the rule is in the file). | Typed in from the rule |

The model's `load` reads every word as a key or a value, so a parameter file must stay free of comments.
