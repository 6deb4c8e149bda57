# Low-gain model without the vertical PNPs

Run once by hand: a copy of the project at this commit with the ten xqp lines (the vertical PNPs from fold into the n-well) deleted from spice/wells.spice, then `signoff sim signoff/clinicfold.toml model --corner tt --samples 0 --at gain_low=1` in that copy, lna_core extracted. The model's network and its two-tone run both read the edited wells.spice. The other row is runs/model_low_gain_check.md.

| netlist | IIP3, two-tone (dBm) | IIP3, model (dBm) | model less two-tone (dB) | S21, model (dB) |
|---|---|---|---|---|
| as drawn | -13.1726 | -12.9815 | +0.19 | -5.2203 |
| without the PNPs | -14.485 | -14.297 | +0.19 | -4.9431 |
