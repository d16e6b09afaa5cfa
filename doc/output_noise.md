# Output noise

VREF is the core voltage buffered by a unity-gain follower and filtered by the 6 pF cap_cmim on VREF and the 2 pF load. Its noise is the small-signal noise of the transistors and of the resistors in the kit's device models, at the operating point. The supply is taken as noiseless, so noise on VDD adds to these figures through the supply rejection.

The figures come from the extracted layout (build/extracted/nair_core.spice, sha256 d6a03473561c) at commit f2f9ebb, at trim code 8 with 2 pF on VREF. Each corner is one ngspice-45 noise analysis of V(vref) with VSUPPLY as the input source, from 0.01 Hz to 10 MHz at 20 points a decade. You can repeat the run with `make noise`.

## Figures

The rms noise over a band is the square root of the integrated power density, which is taken as a power law of frequency between the points of the sweep. The peak-to-peak noise from 0.1 Hz to 10 Hz is given as 6.6 times its rms. This is the usual convention for Gaussian noise, which stays within ±3.3 times its rms for all but about 0.1 % of the time. The run also checks that the density integrated over the whole sweep agrees with the total that ngspice gives, within 0.1 %.

| Corner | Conditions | VREF (V) | Density at 10 Hz (nV/sqrt(Hz)) | Density at 1 kHz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 0.1 Hz to 10 Hz (uV p-p) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.05994 | 3122 | 867 | 79.1 | 23.04 | 152.1 | 101.12 |
| ss_cold | ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs | 1.06707 | 3085 | 875 | 66.6 | 22.73 | 150.0 | 94.12 |
| ff_hot | ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs | 1.05170 | 3203 | 874 | 96.0 | 23.68 | 156.3 | 110.71 |
| Worst | | | 3203 (ff_hot) | 875 (ss_cold) | 96.0 (ff_hot) | 23.68 (ff_hot) | 156.3 (ff_hot) | 110.71 (ff_hot) |

![VREF output noise density, extracted layout](output_noise.png)

## Noise sources

Every noise source that the compact models declare is included. The MOS devices give channel flicker noise and white noise from the channel, the junctions, the gate current and their parasitic resistances (PSP splits the channel thermal noise into a part of its own and a part correlated with the induced gate noise, and both are counted here). The HBTs give base flicker noise and the shot and resistance noise of VBIC. The resistors are those inside the kit's subcircuits, the series resistance of cap_cmim and the substrate and thermal-network resistors of npn13G2. The capacitors give no noise.

| Source | tt, 0.1 Hz to 10 Hz (uV rms) | tt, 10 Hz to 100 kHz (uV rms) | ss_cold, 0.1 Hz to 10 Hz (uV rms) | ss_cold, 10 Hz to 100 kHz (uV rms) | ff_hot, 0.1 Hz to 10 Hz (uV rms) | ff_hot, 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| MOS (PSP 103.6 through OSDI), flicker | 22.9 | 22.2 | 22.6 | 21.7 | 23.5 | 23.1 |
| MOS (PSP 103.6 through OSDI), thermal and shot | 2.62 | 98.5 | 2.66 | 91.5 | 2.63 | 108 |
| HBT (VBIC), flicker | 0.0688 | 0.0857 | 0.0878 | 0.108 | 0.0566 | 0.0718 |
| HBT (VBIC), thermal and shot | 0.123 | 5.46 | 0.123 | 4.92 | 0.126 | 6.24 |
| Resistor, flicker | 0 | 0 | 0 | 0 | 0 | 0 |
| Resistor, thermal | 1.02e-07 | 0.00697 | 1.01e-07 | 0.00687 | 1.07e-07 | 0.00715 |

Every device class gives noise in ngspice-45.
