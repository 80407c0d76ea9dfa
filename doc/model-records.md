# Records of the real-number model

Written by model/model_records.py (make model-records). These records are longer than CI can run on the
transistors, so they come from the model, fitted from block runs as model_startup fits it.

## Clock range

The model, fitted at each corner, woke on the 20 ns ramp at each clock frequency of the table (the fits
from `signoff sim signoff/maiden_bias.toml model_startup --corner tt,ss_cold,ff_hot -j 3 --out build/model/corners`). The search ends on the corner's 1 MHz code with done within
30 us of the crossing at every corner from 0.9 MHz to 1 MHz. Only the frequencies
in the table were run, and the table shows where each corner leaves its 1 MHz code.

| Corner | Clock (MHz) | Code | Done after the crossing (us) | Output (uA) |
|---|---|---|---|---|
| tt | 0.5 | 129 | 54.00 | 10.030 |
| tt | 0.85 | 129 | 31.76 | 10.030 |
| tt | 0.9 | 129 | 30.00 | 10.030 |
| tt | 0.95 | 129 | 28.42 | 10.030 |
| tt | 1 | 129 | 27.00 | 10.030 |
| tt | 1.1 | 128 | 24.54 | 9.952 |
| tt | 1.2 | 128 | 22.50 | 9.952 |
| tt | 1.3 | 128 | 20.76 | 9.952 |
| tt | 1.4 | 128 | 19.28 | 9.952 |
| tt | 1.5 | 128 | 17.99 | 9.952 |
| tt | 1.6 | 128 | 16.87 | 9.952 |
| tt | 1.8 | 128 | 15.00 | 9.952 |
| tt | 2 | 128 | 13.50 | 9.952 |
| tt | 2.5 | 128 | 10.80 | 9.952 |
| tt | 3 | 128 | 9.00 | 9.952 |
| ss_cold | 0.5 | 176 | 54.00 | 9.991 |
| ss_cold | 0.85 | 176 | 31.76 | 9.991 |
| ss_cold | 0.9 | 176 | 30.00 | 9.991 |
| ss_cold | 0.95 | 176 | 28.42 | 9.991 |
| ss_cold | 1 | 176 | 27.00 | 9.991 |
| ss_cold | 1.1 | 176 | 24.54 | 9.991 |
| ss_cold | 1.2 | 176 | 22.50 | 9.991 |
| ss_cold | 1.3 | 176 | 20.76 | 9.991 |
| ss_cold | 1.4 | 176 | 19.28 | 9.991 |
| ss_cold | 1.5 | 176 | 17.99 | 9.991 |
| ss_cold | 1.6 | 176 | 16.87 | 9.991 |
| ss_cold | 1.8 | 176 | 15.00 | 9.991 |
| ss_cold | 2 | 176 | 13.50 | 9.991 |
| ss_cold | 2.5 | 224 | 10.80 | 12.726 |
| ss_cold | 3 | none | the model's core never came within its band of its final current | |
| ff_hot | 0.5 | 96 | 54.00 | 10.001 |
| ff_hot | 0.85 | 96 | 31.76 | 10.001 |
| ff_hot | 0.9 | 96 | 30.00 | 10.001 |
| ff_hot | 0.95 | 96 | 28.42 | 10.001 |
| ff_hot | 1 | 96 | 27.00 | 10.001 |
| ff_hot | 1.1 | 96 | 24.54 | 10.001 |
| ff_hot | 1.2 | 96 | 22.50 | 10.001 |
| ff_hot | 1.3 | 96 | 20.76 | 10.001 |
| ff_hot | 1.4 | 96 | 19.28 | 10.001 |
| ff_hot | 1.5 | 96 | 17.99 | 10.001 |
| ff_hot | 1.6 | 96 | 16.87 | 10.001 |
| ff_hot | 1.8 | 96 | 15.00 | 10.001 |
| ff_hot | 2 | 96 | 13.50 | 10.001 |
| ff_hot | 2.5 | 96 | 10.80 | 10.001 |
| ff_hot | 3 | 96 | 9.00 | 10.001 |

## Calibration over temperature

Each row is one model_startup run at tt: block runs at that temperature, the fit, the model, and the
whole circuit on the 20 ns ramp. Made by `signoff sim signoff/maiden_bias.toml model_startup --corner tt --at temp=-40,0,27,85 -j 4 --out build/model/temperature`.

| Temperature (C) | Core (uA) | Model code | Transistor code | Model output (uA) | Transistor output (uA) | Start-up error (%) |
|---|---|---|---|---|---|---|
| -40 | 8.354 | 155 | 155 | 10.005 | 10.005 | -2.53 |
| 0 | 9.349 | 138 | 138 | 9.992 | 9.992 | -2.22 |
| 27 | 10.009 | 129 | 128 | 10.030 | 9.952 | -2.29 |
| 85 | 11.372 | 112 | 112 | 10.029 | 10.029 | -2.19 |
