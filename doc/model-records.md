# Records of the real-number model

Written by model/model_records.py (make model-records). These records are longer than CI can run on the
transistors, so they come from the model, fitted from block runs as model_startup fits it.

## Clock range

The model, fitted at each corner, woke on the 20 ns ramp at each clock frequency of the table (the fits
from `signoff sim signoff/maiden_bias.toml model_startup --corner tt,ss_cold,ff_hot -j 3 --out build/model/corners`). The search ends on the corner's 1 MHz code with done within
30 us of the crossing at every corner from 0.9 MHz to 1.8 MHz. Only the frequencies
in the table were run, and the table shows where each corner leaves its 1 MHz code.

| Corner | Clock (MHz) | Code | Done after the crossing (us) | Output (uA) |
|---|---|---|---|---|
| tt | 0.5 | 128 | 54.00 | 10.039 |
| tt | 0.85 | 128 | 31.76 | 10.039 |
| tt | 0.9 | 128 | 30.00 | 10.039 |
| tt | 0.95 | 128 | 28.42 | 10.039 |
| tt | 1 | 128 | 27.00 | 10.039 |
| tt | 1.1 | 128 | 24.54 | 10.039 |
| tt | 1.2 | 128 | 22.50 | 10.039 |
| tt | 1.3 | 128 | 20.76 | 10.039 |
| tt | 1.4 | 128 | 19.28 | 10.039 |
| tt | 1.5 | 128 | 17.99 | 10.039 |
| tt | 1.6 | 128 | 16.87 | 10.039 |
| tt | 1.8 | 128 | 15.00 | 10.039 |
| tt | 2 | 128 | 13.50 | 10.039 |
| tt | 2.5 | 128 | 10.80 | 10.039 |
| tt | 3 | 192 | 9.00 | 15.054 |
| ss_cold | 0.5 | 180 | 54.00 | 9.997 |
| ss_cold | 0.85 | 180 | 31.76 | 9.997 |
| ss_cold | 0.9 | 180 | 30.00 | 9.997 |
| ss_cold | 0.95 | 180 | 28.42 | 9.997 |
| ss_cold | 1 | 180 | 27.00 | 9.997 |
| ss_cold | 1.1 | 180 | 24.54 | 9.997 |
| ss_cold | 1.2 | 180 | 22.50 | 9.997 |
| ss_cold | 1.3 | 180 | 20.76 | 9.997 |
| ss_cold | 1.4 | 180 | 19.28 | 9.997 |
| ss_cold | 1.5 | 180 | 17.99 | 9.997 |
| ss_cold | 1.6 | 180 | 16.87 | 9.997 |
| ss_cold | 1.8 | 180 | 15.00 | 9.997 |
| ss_cold | 2 | 192 | 13.50 | 10.666 |
| ss_cold | 2.5 | 224 | 10.80 | 12.450 |
| ss_cold | 3 | none | the model's core never came within its band of its final current | |
| ff_hot | 0.5 | 90 | 54.00 | 10.043 |
| ff_hot | 0.85 | 90 | 31.76 | 10.043 |
| ff_hot | 0.9 | 90 | 30.00 | 10.043 |
| ff_hot | 0.95 | 90 | 28.42 | 10.043 |
| ff_hot | 1 | 90 | 27.00 | 10.043 |
| ff_hot | 1.1 | 90 | 24.54 | 10.043 |
| ff_hot | 1.2 | 90 | 22.50 | 10.043 |
| ff_hot | 1.3 | 90 | 20.76 | 10.043 |
| ff_hot | 1.4 | 90 | 19.28 | 10.043 |
| ff_hot | 1.5 | 90 | 17.99 | 10.043 |
| ff_hot | 1.6 | 90 | 16.87 | 10.043 |
| ff_hot | 1.8 | 90 | 15.00 | 10.043 |
| ff_hot | 2 | 90 | 13.50 | 10.043 |
| ff_hot | 2.5 | 89 | 10.80 | 9.932 |
| ff_hot | 3 | 89 | 9.00 | 9.932 |

## Calibration over temperature

Each row is one model_startup run at tt: block runs at that temperature, the fit, the model, and the
whole circuit on the 20 ns ramp. Made by `signoff sim signoff/maiden_bias.toml model_startup --corner tt --at temp=-40,0,27,85 -j 4 --out build/model/temperature`.

| Temperature (C) | Core (uA) | Model code | Transistor code | Model output (uA) | Transistor output (uA) | Start-up error (%) |
|---|---|---|---|---|---|---|
| -40 | 8.354 | 161 | 161 | 9.990 | 9.991 | -2.68 |
| 0 | 9.349 | 140 | 140 | 10.035 | 10.038 | -2.20 |
| 27 | 10.009 | 128 | 128 | 10.039 | 10.039 | -1.97 |
| 85 | 11.372 | 107 | 107 | 10.026 | 10.028 | -1.72 |
