# Records of the real-number model

Written by model/model_records.py (make model-records). These records are longer than CI can run on the
transistors, so they come from the model, fitted from block runs as model_startup fits it.

## Clock range

The model, fitted at each corner, woke on the 20 ns ramp at each clock frequency of the table (the fits
from `signoff sim signoff/maiden_bias.toml model_startup --corner tt,ss_cold,ff_hot -j 3 --out build/model/corners`). The search ends on the corner's 1 MHz code with done within
30 us of the crossing at every corner from 0.9 MHz to 1.6 MHz. Only the frequencies
in the table were run, and the table shows where each corner leaves its 1 MHz code.

| Corner | Clock (MHz) | Code | Done after the crossing (us) | Output (uA) |
|---|---|---|---|---|
| tt | 0.5 | 128 | 54.00 | 10.033 |
| tt | 0.85 | 128 | 31.76 | 10.033 |
| tt | 0.9 | 128 | 30.00 | 10.033 |
| tt | 0.95 | 128 | 28.42 | 10.033 |
| tt | 1 | 128 | 27.00 | 10.033 |
| tt | 1.1 | 128 | 24.54 | 10.033 |
| tt | 1.2 | 128 | 22.50 | 10.033 |
| tt | 1.3 | 128 | 20.76 | 10.033 |
| tt | 1.4 | 128 | 19.28 | 10.033 |
| tt | 1.5 | 128 | 17.99 | 10.033 |
| tt | 1.6 | 128 | 16.87 | 10.033 |
| tt | 1.8 | 128 | 15.00 | 10.033 |
| tt | 2 | 128 | 13.50 | 10.033 |
| tt | 2.5 | 128 | 10.80 | 10.033 |
| tt | 3 | 128 | 9.00 | 10.033 |
| ss_cold | 0.5 | 179 | 54.00 | 10.012 |
| ss_cold | 0.85 | 179 | 31.76 | 10.012 |
| ss_cold | 0.9 | 179 | 30.00 | 10.012 |
| ss_cold | 0.95 | 179 | 28.42 | 10.012 |
| ss_cold | 1 | 179 | 27.00 | 10.012 |
| ss_cold | 1.1 | 179 | 24.54 | 10.012 |
| ss_cold | 1.2 | 179 | 22.50 | 10.012 |
| ss_cold | 1.3 | 179 | 20.76 | 10.012 |
| ss_cold | 1.4 | 179 | 19.28 | 10.012 |
| ss_cold | 1.5 | 179 | 17.99 | 10.012 |
| ss_cold | 1.6 | 179 | 16.87 | 10.012 |
| ss_cold | 1.8 | 179 | 15.00 | 10.012 |
| ss_cold | 2 | 179 | 13.50 | 10.012 |
| ss_cold | 2.5 | 224 | 10.80 | 13.156 |
| ss_cold | 3 | 240 | 9.00 | 14.310 |
| ff_hot | 0.5 | 95 | 54.00 | 9.999 |
| ff_hot | 0.85 | 95 | 31.76 | 9.999 |
| ff_hot | 0.9 | 95 | 30.00 | 9.999 |
| ff_hot | 0.95 | 95 | 28.42 | 9.999 |
| ff_hot | 1 | 95 | 27.00 | 9.999 |
| ff_hot | 1.1 | 95 | 24.54 | 9.999 |
| ff_hot | 1.2 | 95 | 22.50 | 9.999 |
| ff_hot | 1.3 | 95 | 20.76 | 9.999 |
| ff_hot | 1.4 | 95 | 19.28 | 9.999 |
| ff_hot | 1.5 | 95 | 17.99 | 9.999 |
| ff_hot | 1.6 | 95 | 16.87 | 9.999 |
| ff_hot | 1.8 | 96 | 15.00 | 10.120 |
| ff_hot | 2 | 96 | 13.50 | 10.120 |
| ff_hot | 2.5 | 96 | 10.80 | 10.120 |
| ff_hot | 3 | 96 | 9.00 | 10.120 |

## Calibration over temperature

Each row is one model_startup run at tt: block runs at that temperature, the fit, the model, and the
whole circuit on the 20 ns ramp. Made by `signoff sim signoff/maiden_bias.toml model_startup --corner tt --at temp=-40,0,27,85 -j 4 --out build/model/temperature`.

| Temperature (C) | Core (uA) | Model code | Transistor code | Model output (uA) | Transistor output (uA) | Start-up error (%) |
|---|---|---|---|---|---|---|
| -40 | 8.354 | 163 | 163 | 10.001 | 10.000 | -1.63 |
| 0 | 9.349 | 140 | 140 | 10.011 | 10.011 | -1.39 |
| 27 | 10.009 | 128 | 128 | 10.033 | 10.033 | -1.47 |
| 85 | 11.372 | 107 | 107 | 9.978 | 9.977 | -1.83 |
