# Output drive

VREF is driven by a unity-gain follower, and a DC load current moves it by the current times the closed-loop output resistance. The only load the design specifies is 2 pF on VREF. Any DC current taken from VREF (leakage at the input of the load, or the average reference current of a converter) shifts VREF by the amounts given here, and no other record includes it.

The figures come from the extracted layout (build/extracted/nair_core.spice, sha256 d6a03473561c) at commit 93ce5a5, at trim code 8 with 2 pF on VREF and one operating point per load. You can repeat the run with `make drive`.

## Figures

A positive load is drawn out of VREF and is sourced by the reference. A negative load is pushed into VREF and is sunk by it. The output resistance is the slope at zero load. The source and sink limits are the largest loads that move VREF by no more than 0.1 % of its unloaded value, interpolated linearly between the loads of the sweep.

| Corner | Conditions | VREF unloaded (V) | Output resistance (kOhm) | Source limit (nA) | Sink limit (nA) |
|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.05994 | 303 | 3.50 | 3.50 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 1.06707 | 331 | 3.22 | 3.22 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 1.05170 | 281 | 3.74 | 3.74 |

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
| +200 | 0.99456 | -65.384 | -6.169 |

## VREF against load at ss_cold

| Load (nA) | VREF (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.14196 | +74.891 | +7.018 |
| -100 | 1.10105 | +33.985 | +3.185 |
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
| +200 | 0.99206 | -75.008 | -7.029 |

## VREF against load at ff_hot

| Load (nA) | VREF (V) | Change (mV) | Change (%) |
|---|---|---|---|
| -200 | 1.11044 | +58.737 | +5.585 |
| -100 | 1.08010 | +28.395 | +2.700 |
| -50 | 1.06579 | +14.089 | +1.340 |
| -20 | 1.05732 | +5.624 | +0.535 |
| -10 | 1.05451 | +2.811 | +0.267 |
| -5 | 1.05311 | +1.405 | +0.134 |
| -2 | 1.05226 | +0.562 | +0.053 |
| +0 | 1.05170 | +0.000 | +0.000 |
| +2 | 1.05114 | -0.562 | -0.053 |
| +5 | 1.05029 | -1.406 | -0.134 |
| +10 | 1.04889 | -2.811 | -0.267 |
| +20 | 1.04608 | -5.624 | -0.535 |
| +50 | 1.03761 | -14.091 | -1.340 |
| +100 | 1.02329 | -28.407 | -2.701 |
| +200 | 0.99291 | -58.789 | -5.590 |
