# Output noise

VREF is the core voltage buffered by a unity-gain follower and filtered by the 6 pF cap_cmim on VREF and the 2 pF load. VREF2 is the tap's voltage buffered by its own follower and filtered by a 2 pF cap_cmim and its 2 pF load. The noise of each is the small-signal noise of the transistors and of the resistors in the kit's device models, at the operating point. The supply is taken as noiseless, so noise on VDD adds to these figures through the supply rejection.

The figures come from the extracted layout (build/extracted/nair_core_selft0.spice, sha256 908a28de1912) at commit e8c00dd (clean tree), at trim code 8 with 2 pF on VREF and on VREF2. Each corner is one ngspice-45 noise analysis of V(vref) and one of V(vref2), both with VSUPPLY as the input source, from 0.01 Hz to 10 MHz at 20 points a decade. You can repeat the run with `make noise`.

## Figures

The rms noise over a band is the square root of the integrated power density, which is taken as a power law of frequency between the points of the sweep. The peak-to-peak noise from 0.1 Hz to 10 Hz is given as 6.6 times its rms. This is the usual convention for Gaussian noise, which stays within ±3.3 times its rms for all but about 0.1 % of the time. The run also checks that the density integrated over the whole sweep agrees with the total that ngspice gives, within 0.1 %.

| Corner | Conditions | VREF (V) | Density at 10 Hz (nV/sqrt(Hz)) | Density at 1 kHz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 0.1 Hz to 10 Hz (uV p-p) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.05994 | 3122 | 869 | 83.8 | 23.04 | 152.1 | 109.10 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 1.06707 | 3085 | 878 | 71.4 | 22.73 | 150.0 | 103.11 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 1.05198 | 3079 | 854 | 101.3 | 22.67 | 149.6 | 114.10 |
| Worst | | | 3122 (tt) | 878 (ss_cold) | 101.3 (ff_hot) | 23.04 (tt) | 152.1 (tt) | 114.10 (ff_hot) |

| Corner | Conditions | VREF2 (V) | Density at 10 Hz (nV/sqrt(Hz)) | Density at 1 kHz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 0.1 Hz to 10 Hz (uV p-p) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 0.47023 | 2852 | 712 | 86.9 | 21.08 | 139.2 | 105.19 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 0.47007 | 3168 | 1525 | 67.5 | 21.45 | 141.5 | 122.21 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 0.47001 | 2817 | 543 | 105.4 | 21.01 | 138.7 | 84.65 |
| Worst | | | 3168 (ss_cold) | 1525 (ss_cold) | 105.4 (ff_hot) | 21.45 (ss_cold) | 141.5 (ss_cold) | 122.21 (ss_cold) |

![Output noise density of VREF and VREF2, extracted layout](output_noise.png)

## Noise sources

Every noise source that the compact models declare is included. The MOS devices give channel flicker noise and white noise from the channel, the junctions, the gate current and their parasitic resistances (PSP splits the channel thermal noise into a part of its own and a part correlated with the induced gate noise, and both are counted here). The HBTs give base flicker noise and the shot and resistance noise of VBIC. The resistors are those inside the kit's subcircuits, the series resistance of cap_cmim and the substrate and thermal-network resistors of npn13G2. The capacitors give no noise.

### VREF

| Source | tt, 0.1 Hz to 10 Hz (uV rms) | tt, 10 Hz to 100 kHz (uV rms) | ss_cold, 0.1 Hz to 10 Hz (uV rms) | ss_cold, 10 Hz to 100 kHz (uV rms) | ff_hot, 0.1 Hz to 10 Hz (uV rms) | ff_hot, 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| MOS (PSP 103.6 through OSDI), flicker | 22.9 | 22.4 | 22.6 | 21.9 | 22.5 | 22.4 |
| MOS (PSP 103.6 through OSDI), thermal and shot | 2.62 | 107 | 2.66 | 101 | 2.57 | 112 |
| HBT (VBIC), flicker | 0.0688 | 0.0875 | 0.0878 | 0.11 | 0.0491 | 0.0631 |
| HBT (VBIC), thermal and shot | 0.123 | 6.14 | 0.123 | 5.69 | 0.109 | 5.83 |
| Resistor, flicker | 0 | 0 | 0 | 0 | 0 | 0 |
| Resistor, thermal | 2.3e-08 | 0.00556 | 2.7e-08 | 0.00573 | 0.00015 | 0.00969 |

### VREF2

| Source | tt, 0.1 Hz to 10 Hz (uV rms) | tt, 10 Hz to 100 kHz (uV rms) | ss_cold, 0.1 Hz to 10 Hz (uV rms) | ss_cold, 10 Hz to 100 kHz (uV rms) | ff_hot, 0.1 Hz to 10 Hz (uV rms) | ff_hot, 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| MOS (PSP 103.6 through OSDI), flicker | 21 | 21.3 | 20.9 | 19.8 | 21 | 21.8 |
| MOS (PSP 103.6 through OSDI), thermal and shot | 2.12 | 103 | 4.92 | 121 | 1.54 | 81.8 |
| HBT (VBIC), flicker | 0.0312 | 0.0387 | 0.0394 | 0.0438 | 0.0221 | 0.028 |
| HBT (VBIC), thermal and shot | 0.0558 | 2.16 | 0.0554 | 1.1 | 0.049 | 2.29 |
| Resistor, flicker | 0 | 0 | 0 | 0 | 0 | 0 |
| Resistor, thermal | 1.47e-08 | 0.00414 | 6.12e-08 | 0.00486 | 6.75e-05 | 0.00501 |

Every device class gives noise in ngspice-45.
