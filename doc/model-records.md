# Records of the real-number model

Written by model/model_records.py (make model-records). These records are longer than CI can run on the
transistors, so they come from the model, fitted from block runs as model_startup fits it.

## Clock range

The model, fitted at each corner, woke on the 20 ns ramp at each clock frequency of the table (the fits
from `signoff sim signoff/maiden_bias.toml model_startup --corner tt,ss_cold,ff_hot -j 3 --out build/model/corners`). The search ends on the corner's 1 MHz code with done within
30 us of the crossing at every corner from 0.85 MHz to 2 MHz. Only the frequencies
in the table were run, and the table shows where each corner leaves its 1 MHz code.

| Corner | Clock (MHz) | Code | Done after the crossing (us) | Output (uA) |
|---|---|---|---|---|
| tt | 0.5 | 128 | 44.00 | 10.039 |
| tt | 0.85 | 128 | 25.88 | 10.039 |
| tt | 0.9 | 128 | 24.44 | 10.039 |
| tt | 0.95 | 128 | 23.15 | 10.039 |
| tt | 1 | 128 | 22.00 | 10.039 |
| tt | 1.1 | 128 | 19.99 | 10.039 |
| tt | 1.2 | 128 | 18.33 | 10.039 |
| tt | 1.3 | 128 | 16.92 | 10.039 |
| tt | 1.4 | 128 | 15.71 | 10.039 |
| tt | 1.5 | 128 | 14.66 | 10.039 |
| tt | 1.6 | 128 | 13.75 | 10.039 |
| tt | 1.8 | 128 | 12.22 | 10.039 |
| tt | 2 | 128 | 11.00 | 10.039 |
| tt | 2.5 | 128 | 8.80 | 10.039 |
| tt | 3 | 128 | 7.33 | 10.039 |
| ss_cold | 0.5 | 180 | 44.00 | 9.997 |
| ss_cold | 0.85 | 180 | 25.88 | 9.997 |
| ss_cold | 0.9 | 180 | 24.44 | 9.997 |
| ss_cold | 0.95 | 180 | 23.15 | 9.997 |
| ss_cold | 1 | 180 | 22.00 | 9.997 |
| ss_cold | 1.1 | 180 | 19.99 | 9.997 |
| ss_cold | 1.2 | 180 | 18.33 | 9.997 |
| ss_cold | 1.3 | 180 | 16.92 | 9.997 |
| ss_cold | 1.4 | 180 | 15.71 | 9.997 |
| ss_cold | 1.5 | 180 | 14.66 | 9.997 |
| ss_cold | 1.6 | 180 | 13.75 | 9.997 |
| ss_cold | 1.8 | 180 | 12.22 | 9.997 |
| ss_cold | 2 | 180 | 11.00 | 9.997 |
| ss_cold | 2.5 | 180 | 8.80 | 9.997 |
| ss_cold | 3 | 180 | 7.33 | 9.997 |
| ff_hot | 0.5 | 90 | 44.00 | 10.035 |
| ff_hot | 0.85 | 90 | 25.88 | 10.035 |
| ff_hot | 0.9 | 90 | 24.44 | 10.035 |
| ff_hot | 0.95 | 90 | 23.15 | 10.035 |
| ff_hot | 1 | 90 | 22.00 | 10.035 |
| ff_hot | 1.1 | 90 | 19.99 | 10.035 |
| ff_hot | 1.2 | 90 | 18.33 | 10.035 |
| ff_hot | 1.3 | 90 | 16.92 | 10.035 |
| ff_hot | 1.4 | 90 | 15.71 | 10.035 |
| ff_hot | 1.5 | 90 | 14.66 | 10.035 |
| ff_hot | 1.6 | 90 | 13.75 | 10.035 |
| ff_hot | 1.8 | 90 | 12.22 | 10.035 |
| ff_hot | 2 | 90 | 11.00 | 10.035 |
| ff_hot | 2.5 | 89 | 8.80 | 9.924 |
| ff_hot | 3 | 89 | 7.33 | 9.924 |

## Calibration over temperature

Each row is one model_startup run at tt: block runs at that temperature, the fit, the model, and the
whole circuit on the 20 ns ramp. Made by `signoff sim signoff/maiden_bias.toml model_startup --corner tt --at temp=-40,0,27,85 -j 4 --out build/model/temperature`.

| Temperature (C) | Core (uA) | Model code | Transistor code | Model output (uA) | Transistor output (uA) | Start-up error (%) |
|---|---|---|---|---|---|---|
| -40 | 8.354 | 161 | 161 | 9.990 | 9.992 | -21.10 |
| 0 | 9.349 | 140 | 139 | 10.035 | 9.967 | -16.11 |
| 27 | 10.009 | 128 | 127 | 10.039 | 9.967 | -13.20 |
| 85 | 11.372 | 107 | 107 | 10.024 | 10.028 | -9.77 |
