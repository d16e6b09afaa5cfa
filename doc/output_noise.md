# Output noise

VREF is the core voltage buffered by a unity-gain follower and filtered by the 6 pF cap_cmim on VREF and the 2 pF load. VREF2 is the tap's voltage buffered by its own follower and filtered by a 2 pF cap_cmim and its 2 pF load. The noise of each is the small-signal noise of the transistors and of the resistors in the kit's device models, at the operating point. The supply is taken as noiseless, so noise on AVDD adds to these figures through the supply rejection.

The figures come from the extracted layout (build/extracted/nair_core_selft0.spice, sha256 774de5c9abb0) at commit 941ebac (clean tree), at trim code 8 with 2 pF on VREF and on VREF2. Each corner is one ngspice-45 noise analysis of V(vref) and one of V(vref2), both with VSUPPLY as the input source, from 0.01 Hz to 10 MHz at 20 points a decade. You can repeat the run with `make noise`.

## Figures

The rms noise over a band is the square root of the integrated power density, which is taken as a power law of frequency between the points of the sweep. The peak-to-peak noise from 0.1 Hz to 10 Hz is given as 6.6 times its rms. This is the usual convention for Gaussian noise, which stays within ±3.3 times its rms for all but about 0.1 % of the time. The run also checks that the density integrated over the whole sweep agrees with the total that ngspice gives, within 0.1 %.

| Corner | Conditions | VREF (V) | Density at 10 Hz (nV/sqrt(Hz)) | Density at 1 kHz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 0.1 Hz to 10 Hz (uV p-p) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.05994 | 3122 | 869 | 84.6 | 23.04 | 152.1 | 109.65 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 1.06707 | 3085 | 878 | 72.1 | 22.73 | 150.0 | 103.63 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 1.05170 | 3203 | 875 | 101.9 | 23.68 | 156.3 | 116.02 |
| Worst | | | 3203 (ff_hot) | 878 (ss_cold) | 101.9 (ff_hot) | 23.68 (ff_hot) | 156.3 (ff_hot) | 116.02 (ff_hot) |

| Corner | Conditions | VREF2 (V) | Density at 10 Hz (nV/sqrt(Hz)) | Density at 1 kHz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 0.1 Hz to 10 Hz (uV p-p) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 0.47023 | 2852 | 712 | 88.0 | 21.08 | 139.2 | 106.22 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 0.47007 | 3168 | 1530 | 68.2 | 21.45 | 141.5 | 123.94 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 0.46987 | 2845 | 550 | 106.2 | 21.23 | 140.1 | 85.39 |
| Worst | | | 3168 (ss_cold) | 1530 (ss_cold) | 106.2 (ff_hot) | 21.45 (ss_cold) | 141.5 (ss_cold) | 123.94 (ss_cold) |

![Output noise density of VREF and VREF2, extracted layout](output_noise.png)

## Noise sources

Every noise source that the compact models declare is included. The MOS devices give channel flicker noise and white noise from the channel, the junctions, the gate current and their parasitic resistances (PSP splits the channel thermal noise into a part of its own and a part correlated with the induced gate noise, and both are counted here). The HBTs give base flicker noise and the shot and resistance noise of VBIC. The resistors are those inside the kit's subcircuits, the series resistance of cap_cmim and the substrate and thermal-network resistors of npn13G2. The capacitors give no noise.

### VREF

| Source | tt, 0.1 Hz to 10 Hz (uV rms) | tt, 10 Hz to 100 kHz (uV rms) | ss_cold, 0.1 Hz to 10 Hz (uV rms) | ss_cold, 10 Hz to 100 kHz (uV rms) | ff_hot, 0.1 Hz to 10 Hz (uV rms) | ff_hot, 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| MOS (PSP 103.6 through OSDI), flicker | 22.9 | 22.4 | 22.6 | 22 | 23.5 | 23.2 |
| MOS (PSP 103.6 through OSDI), thermal and shot | 2.62 | 107 | 2.66 | 101 | 2.63 | 113 |
| HBT (VBIC), flicker | 0.0688 | 0.0876 | 0.0878 | 0.11 | 0.0566 | 0.0727 |
| HBT (VBIC), thermal and shot | 0.123 | 6.18 | 0.123 | 5.72 | 0.126 | 6.72 |
| Resistor, flicker | 0 | 0 | 0 | 0 | 0 | 0 |
| Resistor, thermal | 2.3e-08 | 0.00559 | 2.7e-08 | 0.00576 | 1.98e-08 | 0.00545 |

### VREF2

| Source | tt, 0.1 Hz to 10 Hz (uV rms) | tt, 10 Hz to 100 kHz (uV rms) | ss_cold, 0.1 Hz to 10 Hz (uV rms) | ss_cold, 10 Hz to 100 kHz (uV rms) | ff_hot, 0.1 Hz to 10 Hz (uV rms) | ff_hot, 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| MOS (PSP 103.6 through OSDI), flicker | 21 | 21.3 | 20.9 | 19.9 | 21.2 | 22 |
| MOS (PSP 103.6 through OSDI), thermal and shot | 2.12 | 104 | 4.92 | 122 | 1.56 | 82.5 |
| HBT (VBIC), flicker | 0.0312 | 0.0387 | 0.0394 | 0.044 | 0.0255 | 0.0323 |
| HBT (VBIC), thermal and shot | 0.0558 | 2.19 | 0.0554 | 1.12 | 0.0566 | 2.64 |
| Resistor, flicker | 0 | 0 | 0 | 0 | 0 | 0 |
| Resistor, thermal | 1.47e-08 | 0.00419 | 6.12e-08 | 0.00491 | 1.18e-08 | 0.00393 |

Every device class gives noise in ngspice-45.
