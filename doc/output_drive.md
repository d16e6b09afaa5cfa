# Output drive

VREF and VREF2 are each driven by a unity-gain follower, and a DC load current moves an output by the current times the closed-loop output resistance. The only load the design specifies is 2 pF on each output. Any DC current taken from an output (leakage at the input of the load, or the average reference current of a converter) shifts it by the amounts given here, and no other record includes it.

The figures come from the extracted layout (build/extracted/nair_core_selft0.spice, sha256 774de5c9abb0) at commit 941ebac (clean tree), at trim code 8 with 2 pF on VREF and on VREF2 and one operating point per load. Each output is loaded while the other is left unloaded. You can repeat the run with `make drive`.

## Figures

A positive load is drawn out of the output and is sourced by the reference. A negative load is pushed into the output and is sunk by it. The output resistance is the slope at zero load. The source and sink limits are the largest loads that move the output by no more than 0.1 % of its unloaded value, interpolated linearly between the loads of the sweep.

| Corner | Conditions | VREF unloaded (V) | Output resistance (kOhm) | Source limit (nA) | Sink limit (nA) |
|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.05994 | 303 | 3.50 | 3.50 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 1.06707 | 331 | 3.22 | 3.22 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 1.05170 | 281 | 3.74 | 3.74 |

| Corner | Conditions | VREF2 unloaded (V) | Output resistance (kOhm) | Source limit (nA) | Sink limit (nA) |
|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 0.47023 | 1350 | 0.35 | 0.35 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 0.47007 | 1485 | 0.32 | 0.32 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 0.46987 | 1245 | 0.38 | 0.38 |

## VREF against load at tt

| Load (nA) | VREF (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.12525 | +65.307 | +6.161 |
| -100 | 1.09076 | +30.813 | +2.907 |
| -50 | 1.07516 | +15.214 | +1.435 |
| -20 | 1.06601 | +6.065 | +0.572 |
| -10 | 1.06298 | +3.031 | +0.286 |
| -5 | 1.06146 | +1.515 | +0.143 |
| -2 | 1.06055 | +0.606 | +0.057 |
| +0 | 1.05994 | +0.000 | +0.000 |
| +2 | 1.05934 | -0.606 | -0.057 |
| +5 | 1.05843 | -1.515 | -0.143 |
| +10 | 1.05691 | -3.031 | -0.286 |
| +20 | 1.05388 | -6.066 | -0.572 |
| +50 | 1.04473 | -15.217 | -1.436 |
| +100 | 1.02912 | -30.828 | -2.908 |
| +200 | 0.99456 | -65.383 | -6.169 |

## VREF against load at ss_cold

| Load (nA) | VREF (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.14196 | +74.891 | +7.018 |
| -100 | 1.10105 | +33.984 | +3.185 |
| -50 | 1.08374 | +16.667 | +1.562 |
| -20 | 1.07370 | +6.633 | +0.622 |
| -10 | 1.07038 | +3.314 | +0.311 |
| -5 | 1.06873 | +1.657 | +0.155 |
| -2 | 1.06773 | +0.663 | +0.062 |
| +0 | 1.06707 | +0.000 | +0.000 |
| +2 | 1.06641 | -0.663 | -0.062 |
| +5 | 1.06541 | -1.657 | -0.155 |
| +10 | 1.06376 | -3.314 | -0.311 |
| +20 | 1.06044 | -6.633 | -0.622 |
| +50 | 1.05040 | -16.671 | -1.562 |
| +100 | 1.03307 | -34.004 | -3.187 |
| +200 | 0.99206 | -75.007 | -7.029 |

## VREF against load at ff_hot

| Load (nA) | VREF (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.11043 | +58.737 | +5.585 |
| -100 | 1.08009 | +28.395 | +2.700 |
| -50 | 1.06579 | +14.089 | +1.340 |
| -20 | 1.05732 | +5.624 | +0.535 |
| -10 | 1.05451 | +2.811 | +0.267 |
| -5 | 1.05310 | +1.405 | +0.134 |
| -2 | 1.05226 | +0.562 | +0.053 |
| +0 | 1.05170 | +0.000 | +0.000 |
| +2 | 1.05114 | -0.562 | -0.053 |
| +5 | 1.05029 | -1.405 | -0.134 |
| +10 | 1.04889 | -2.811 | -0.267 |
| +20 | 1.04607 | -5.624 | -0.535 |
| +50 | 1.03761 | -14.091 | -1.340 |
| +100 | 1.02329 | -28.407 | -2.701 |
| +200 | 0.99291 | -58.789 | -5.590 |

## VREF2 against load at tt

| Load (nA) | VREF2 (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.87556 | +1405.335 | +298.864 |
| -100 | 1.80608 | +1335.853 | +284.088 |
| -50 | 0.55099 | +80.769 | +17.177 |
| -20 | 0.49784 | +27.614 | +5.872 |
| -10 | 0.48380 | +13.575 | +2.887 |
| -5 | 0.47699 | +6.760 | +1.438 |
| -2 | 0.47293 | +2.701 | +0.574 |
| +0 | 0.47023 | +0.000 | +0.000 |
| +2 | 0.46752 | -2.701 | -0.574 |
| +5 | 0.46347 | -6.760 | -1.438 |
| +10 | 0.45665 | -13.575 | -2.887 |
| +20 | 0.44261 | -27.612 | -5.872 |
| +50 | 0.38947 | -80.753 | -17.173 |
| +100 | -0.40783 | -878.052 | -186.730 |
| +200 | -0.47944 | -949.664 | -201.959 |

## VREF2 against load at ss_cold

| Load (nA) | VREF2 (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 2.00222 | +1532.151 | +325.942 |
| -100 | 1.94479 | +1474.719 | +313.724 |
| -50 | 0.57428 | +104.216 | +22.170 |
| -20 | 0.50079 | +30.722 | +6.536 |
| -10 | 0.48503 | +14.967 | +3.184 |
| -5 | 0.47751 | +7.437 | +1.582 |
| -2 | 0.47304 | +2.970 | +0.632 |
| +0 | 0.47007 | +0.000 | +0.000 |
| +2 | 0.46710 | -2.970 | -0.632 |
| +5 | 0.46263 | -7.437 | -1.582 |
| +10 | 0.45510 | -14.965 | -3.183 |
| +20 | 0.43936 | -30.712 | -6.534 |
| +50 | 0.36605 | -104.022 | -22.129 |
| +100 | -0.45210 | -922.165 | -196.177 |
| +200 | -0.31463 | -784.699 | -166.933 |

## VREF2 against load at ff_hot

| Load (nA) | VREF2 (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.68774 | +1217.872 | +259.194 |
| -100 | 1.57123 | +1101.364 | +234.399 |
| -50 | 0.53861 | +68.740 | +14.630 |
| -20 | 0.49512 | +25.253 | +5.374 |
| -10 | 0.48236 | +12.496 | +2.660 |
| -5 | 0.47610 | +6.233 | +1.326 |
| -2 | 0.47236 | +2.491 | +0.530 |
| +0 | 0.46987 | +0.000 | +0.000 |
| +2 | 0.46738 | -2.491 | -0.530 |
| +5 | 0.46364 | -6.233 | -1.326 |
| +10 | 0.45737 | -12.497 | -2.660 |
| +20 | 0.44461 | -25.256 | -5.375 |
| +50 | 0.40110 | -68.770 | -14.636 |
| +100 | -0.29809 | -767.955 | -163.441 |
| +200 | -0.40567 | -875.541 | -186.338 |
