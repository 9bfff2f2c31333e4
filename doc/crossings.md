# Crossings

The four corners of the sign-off (tt, ss_cold, ss_hot and ff_hot) fix supply, temperature and passives together. The specification's ranges also allow their crossings, so we run the shortest bench of each block once at each of them, outside CI. loops exercises the OTA, both SC-CMFB networks and the bias servos in the frozen hold, and function exercises the switches, the phase generator and the whole sampler over eight held samples.

The crossings are corners of sweeps/crossings.toml, which includes signoff/sampler.toml and adds its own corners. It sits outside signoff/ because CI runs every configuration there whole. `make crossings` runs loops in the three ranges and function at 5 and 10 MS/s at every crossing, two runs at a time with one thread each and no mismatch samples, and `python3 scripts/crossings_table.py` writes the tables below from its runs.

| Crossing | Devices | Supply | Temperature | Passives | VICM | Input CM |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 85 C | bcs | 0.30 V | 0.60 V |
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs | 0.30 V | 0.60 V |
| ff_hot_wcs | ff | 1.26 V | 85 C | wcs | 0.30 V | 0.60 V |
| ss_cold_vicm025, ff_hot_vicm025 | ss_cold, ff_hot | | | | 0.25 V | 0.60 V |
| ss_cold_vicm032, ff_hot_vicm032 | ss_cold, ff_hot | | | | 0.32 V | 0.60 V |
| ss_cold_vincm055, ff_hot_vincm055 | ss_cold, ff_hot | | | | 0.30 V | 0.55 V |
| ss_cold_vincm065, ff_hot_vincm065 | ss_cold, ff_hot | | | | 0.30 V | 0.65 V |
| ss_cold_low_cm, ff_hot_low_cm | ss_cold, ff_hot | | | | 0.25 V | 0.65 V |
| ss_cold_high_cm, ff_hot_high_cm | ss_cold, ff_hot | | | | 0.32 V | 0.55 V |

Slow and cold is the sign-off corner ss_cold itself, so it is not repeated here. loops runs the frozen hold with a zero held sample, so every CM2 gain in the tables below holds at a zero held sample. In hold the OTA inputs sit at VICM plus the output common mode minus the input common mode, so a high input common mode moves them down as a low VICM does, and the low_cm and high_cm crossings take both ends together.

## Core as drawn and extracted

Run with `make crossings` on commit d18ffff, with the OTA core extracted from its layout. The function runs at the ff_hot crossings were repeated on commit 2c5e1f4 with the same circuits, after the configuration marked ``track_vod_mv`` as printed in mV (its tens of microvolts at ff_hot had been refused as a unit slip, which left those rows unjudged). Every row of the configuration is met at every crossing, which also covers the project's design targets (68 dBc SFDR, 270 uV noise, 23 dB CM2 loop gain and the 20 mV end-of-track differences) where loops and function print their figures.

### loops, 5 MS/s

| Corner | DM PM (deg) | CM1 PM (deg) | CM2 PM (deg) | servo PM (deg) | CM2 gain (dB) | open-loop gain (dB) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 63.46 | 97.02 | 136.28 | 59.50 | 26.71 | 52.61 |
| ff_hot_low | 64.28 | 96.84 | 135.47 | 60.25 | 26.13 | 51.38 |
| ff_hot_low_cm | 64.61 | 97.29 | 136.50 | 59.50 | 25.98 | 49.83 |
| ff_hot_vicm025 | 64.13 | 97.22 | 136.45 | 59.50 | 26.14 | 51.07 |
| ff_hot_vicm032 | 63.69 | 97.11 | 136.35 | 59.50 | 26.44 | 52.12 |
| ff_hot_vincm055 | 63.55 | 97.06 | 136.31 | 59.50 | 26.59 | 52.42 |
| ff_hot_vincm065 | 64.11 | 97.22 | 136.45 | 59.50 | 26.15 | 51.10 |
| ff_hot_wcs | 64.50 | 97.25 | 137.53 | 63.48 | 26.59 | 51.86 |
| ss_cold_bcs | 66.19 | 91.99 | 115.18 | 52.69 | 27.99 | 53.73 |
| ss_cold_high_cm | 66.67 | 91.99 | 116.43 | 57.06 | 30.53 | 54.36 |
| ss_cold_low_cm | 67.71 | 92.94 | 117.12 | 57.05 | 26.70 | 52.40 |
| ss_cold_vicm025 | 67.40 | 92.78 | 117.01 | 57.05 | 27.24 | 53.13 |
| ss_cold_vicm032 | 66.96 | 92.42 | 116.75 | 57.05 | 28.57 | 53.92 |
| ss_cold_vincm055 | 66.80 | 92.20 | 116.59 | 57.06 | 29.53 | 54.19 |
| ss_cold_vincm065 | 67.37 | 92.77 | 117.00 | 57.05 | 27.26 | 53.15 |

### loops, 1.25 MS/s

| Corner | DM PM (deg) | CM1 PM (deg) | CM2 PM (deg) | servo PM (deg) | CM2 gain (dB) | open-loop gain (dB) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 67.16 | 97.45 | 137.67 | 51.90 | 26.98 | 53.42 |
| ff_hot_low | 67.70 | 97.40 | 137.17 | 53.06 | 26.57 | 52.75 |
| ff_hot_low_cm | 67.75 | 97.56 | 137.81 | 51.90 | 26.70 | 52.37 |
| ff_hot_vicm025 | 67.54 | 97.53 | 137.77 | 51.90 | 26.77 | 52.80 |
| ff_hot_vicm032 | 67.30 | 97.48 | 137.71 | 51.90 | 26.88 | 53.22 |
| ff_hot_vincm055 | 67.22 | 97.46 | 137.69 | 51.90 | 26.94 | 53.34 |
| ff_hot_vincm065 | 67.53 | 97.53 | 137.77 | 51.90 | 26.77 | 52.82 |
| ff_hot_wcs | 67.91 | 97.52 | 138.87 | 55.49 | 27.07 | 52.92 |
| ss_cold_bcs | 66.82 | 94.75 | 124.92 | 49.46 | 28.03 | 55.79 |
| ss_cold_high_cm | 67.06 | 94.80 | 126.20 | 53.14 | 28.79 | 55.87 |
| ss_cold_low_cm | 67.90 | 95.10 | 126.32 | 53.14 | 27.66 | 54.86 |
| ss_cold_vicm025 | 67.64 | 95.03 | 126.30 | 53.14 | 27.88 | 55.24 |
| ss_cold_vicm032 | 67.29 | 94.91 | 126.25 | 53.14 | 28.33 | 55.65 |
| ss_cold_vincm055 | 67.15 | 94.85 | 126.23 | 53.14 | 28.58 | 55.78 |
| ss_cold_vincm065 | 67.63 | 95.03 | 126.30 | 53.14 | 27.89 | 55.24 |

### function, 5 MS/s

| Corner | error (mV) | output CM (mV) | track vod (mV) | track vx (mV) | CM in track (mV) | lowest OTA input (mV) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 2.48 | 4.35 | 0.05 | 1.05 | 18.69 | 58.76 |
| ff_hot_low | 2.96 | 3.04 | 0.09 | 1.16 | 9.95 | 19.02 |
| ff_hot_low_cm | 3.61 | 3.51 | 0.04 | 0.79 | 22.74 | -67.92 |
| ff_hot_vicm025 | 3.06 | 3.62 | 0.04 | 0.84 | 21.07 | -26.81 |
| ff_hot_vicm032 | 2.61 | 4.14 | 0.05 | 1.00 | 20.55 | 39.12 |
| ff_hot_vincm055 | 2.53 | 4.19 | 0.05 | 1.01 | 18.87 | 42.14 |
| ff_hot_vincm065 | 2.99 | 3.85 | 0.04 | 0.91 | 22.39 | -22.31 |
| ff_hot_wcs | 2.50 | 4.54 | 0.05 | 0.98 | 20.27 | 17.28 |
| ss_cold_bcs | 2.36 | 6.05 | 3.90 | 3.71 | 19.91 | 29.27 |
| ss_cold_high_cm | 2.25 | 6.04 | 4.44 | 4.11 | 12.75 | 82.41 |
| ss_cold_low_cm | 2.47 | 3.34 | 3.66 | 3.46 | 15.88 | -71.92 |
| ss_cold_vicm025 | 2.32 | 4.94 | 3.95 | 3.69 | 15.97 | -24.76 |
| ss_cold_vicm032 | 2.34 | 6.11 | 4.14 | 3.90 | 16.43 | 44.37 |
| ss_cold_vincm055 | 2.23 | 5.59 | 4.41 | 4.08 | 12.79 | 62.98 |
| ss_cold_vincm065 | 2.44 | 3.99 | 3.84 | 3.66 | 16.42 | -24.48 |

270 row judgements, 0 not met.

The differential phase margin is lowest at the fast crossings (63.5 deg at ff_hot_high_cm), 8.5 deg over the 55 deg row. With a zero held sample the CM2 loop gain stays at 26.0 dB or more, 3 dB over the design target and 6 dB over the row. A full-scale held sample lowers it, because the stage-2 NMOS on the low output and the PMOS load on the high output lose output resistance, and at ss_hot the 23 dB design target is then missed at 5 MS/s and the 20 dB row at 10 MS/s (signoff/pending). No crossing was run with a full-scale held sample. The open-loop gain is least at ff_hot_low_cm (49.8 dB), where the input pair has its least headroom, and the held-sample error there is 3.61 mV against the 6 mV row.

## 10 MS/s range

The 5 and 1.25 MS/s tables above were not run again after the fast-range parts of the OTA and the isolated wells of the input switch were added. Run on commit 16a81c7 with the OTA core extracted, the fast-range part of `make crossings` alone (loops and function with fast = 1 at every crossing, two runs at a time), with the tables written by `python3 scripts/crossings_table.py`. Every row holds at the eight ff_hot crossings. At three ss_cold crossings, where the OTA input common mode in hold lies above 0.31 V, loops gives no figure, because the stage-1 common-mode loop's return ratio is not positive at 10 kHz (design notes, section "Crossings of the fast range"). At every ss_cold crossing the output difference at the end of track reads 19.3 to 22.5 mV, against the 20 mV of a row that only the 5 MS/s range has. The function rows hold at every crossing.

### loops, 10 MS/s

| Corner | DM PM (deg) | CM1 PM (deg) | CM2 PM (deg) | servo PM (deg) | CM2 gain (dB) | open-loop gain (dB) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 73.40 | 96.54 | 129.70 | 64.52 | 26.08 | 51.15 |
| ff_hot_low | 74.14 | 96.03 | 128.76 | 64.57 | 25.48 | 49.93 |
| ff_hot_low_cm | 74.44 | 97.17 | 130.31 | 64.51 | 24.64 | 48.93 |
| ff_hot_vicm025 | 74.05 | 97.01 | 130.14 | 64.51 | 24.95 | 49.87 |
| ff_hot_vicm032 | 73.69 | 96.76 | 129.93 | 64.51 | 25.50 | 50.72 |
| ff_hot_vincm055 | 73.49 | 96.64 | 129.79 | 64.52 | 25.82 | 50.98 |
| ff_hot_vincm065 | 74.11 | 97.01 | 130.18 | 64.51 | 24.95 | 49.88 |
| ff_hot_wcs | 75.32 | 97.69 | 130.96 | 67.71 | 25.38 | 50.52 |
| ss_cold_bcs | 74.13 | 84.61 | 103.90 | 59.77 | 30.35 | 52.39 |
| ss_cold_high_cm | not printed | not printed | not printed | not printed | not printed | not printed |
| ss_cold_low_cm | 76.82 | 87.02 | 106.34 | 61.09 | 26.24 | 51.23 |
| ss_cold_vicm025 | 76.37 | 86.73 | 106.14 | 61.09 | 27.45 | 51.87 |
| ss_cold_vicm032 | not printed | not printed | not printed | not printed | not printed | not printed |
| ss_cold_vincm055 | not printed | not printed | not printed | not printed | not printed | not printed |
| ss_cold_vincm065 | 76.51 | 86.68 | 106.08 | 61.09 | 27.46 | 51.88 |

### function, 10 MS/s

| Corner | error (mV) | output CM (mV) | track vod (mV) | track vx (mV) | CM in track (mV) | lowest OTA input (mV) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 2.99 | 5.49 | 0.21 | 2.19 | 12.77 | 53.71 |
| ff_hot_low | 3.60 | 4.99 | 0.40 | 2.51 | 6.00 | 11.94 |
| ff_hot_low_cm | 3.74 | 1.34 | 0.17 | 1.77 | 4.64 | -75.38 |
| ff_hot_vicm025 | 3.40 | 2.87 | 0.18 | 1.86 | 7.83 | -36.25 |
| ff_hot_vicm032 | 3.08 | 3.77 | 0.20 | 2.11 | 9.30 | 29.21 |
| ff_hot_vincm055 | 3.03 | 5.19 | 0.20 | 2.13 | 12.40 | 36.15 |
| ff_hot_vincm065 | 3.32 | 1.90 | 0.19 | 1.97 | 5.74 | -29.60 |
| ff_hot_wcs | 3.02 | 3.38 | 0.20 | 2.08 | 6.98 | 9.01 |
| ss_cold_bcs | 3.02 | 7.66 | 21.57 | 9.60 | 10.63 | 17.73 |
| ss_cold_high_cm | 3.18 | 10.03 | 22.50 | 10.36 | 18.72 | 66.62 |
| ss_cold_low_cm | 3.10 | 3.58 | 19.30 | 8.84 | 5.45 | -70.77 |
| ss_cold_vicm025 | 2.95 | 5.52 | 20.75 | 9.28 | 8.25 | -32.32 |
| ss_cold_vicm032 | 3.23 | 7.38 | 21.84 | 9.84 | 9.14 | 35.45 |
| ss_cold_vincm055 | 3.02 | 9.23 | 22.39 | 10.24 | 17.78 | 47.36 |
| ss_cold_vincm065 | 3.24 | 4.66 | 20.24 | 9.31 | 5.12 | -23.29 |

## Schematic

Run with `make crossings CROSSINGS_FLAGS=--schematic` on the circuits of commit dacf19b (the last four crossings from commit df4b7ba, with the same circuits). Every row of the configuration is met at every crossing.

### loops, 5 MS/s

| Corner | DM PM (deg) | CM1 PM (deg) | CM2 PM (deg) | servo PM (deg) | CM2 gain (dB) | open-loop gain (dB) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 65.25 | 96.80 | 135.63 | 59.40 | 26.03 | 52.57 |
| ff_hot_low | 66.04 | 96.66 | 134.85 | 60.14 | 25.50 | 51.33 |
| ff_hot_low_cm | 66.40 | 97.05 | 135.84 | 59.39 | 25.41 | 49.68 |
| ff_hot_vicm025 | 65.92 | 96.99 | 135.79 | 59.39 | 25.55 | 50.98 |
| ff_hot_vicm032 | 65.48 | 96.89 | 135.70 | 59.40 | 25.80 | 52.07 |
| ff_hot_vincm055 | 65.34 | 96.84 | 135.66 | 59.40 | 25.93 | 52.38 |
| ff_hot_vincm065 | 65.90 | 96.99 | 135.79 | 59.39 | 25.55 | 51.02 |
| ff_hot_wcs | 66.12 | 97.07 | 137.04 | 63.40 | 26.08 | 51.80 |
| ss_cold_bcs | 67.81 | 92.36 | 115.18 | 52.57 | 26.93 | 53.70 |
| ss_cold_high_cm | 68.16 | 92.42 | 116.63 | 56.97 | 29.19 | 54.33 |
| ss_cold_low_cm | 69.15 | 93.31 | 117.30 | 56.97 | 26.08 | 52.35 |
| ss_cold_vicm025 | 68.85 | 93.16 | 117.19 | 56.97 | 26.53 | 53.09 |
| ss_cold_vicm032 | 68.44 | 92.82 | 116.94 | 56.97 | 27.64 | 53.89 |
| ss_cold_vincm055 | 68.28 | 92.61 | 116.78 | 56.97 | 28.41 | 54.16 |
| ss_cold_vincm065 | 68.84 | 93.15 | 117.19 | 56.97 | 26.55 | 53.11 |

### loops, 1.25 MS/s

| Corner | DM PM (deg) | CM1 PM (deg) | CM2 PM (deg) | servo PM (deg) | CM2 gain (dB) | open-loop gain (dB) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 68.54 | 97.14 | 137.00 | 51.76 | 26.42 | 53.42 |
| ff_hot_low | 69.13 | 97.09 | 136.53 | 52.91 | 26.04 | 52.75 |
| ff_hot_low_cm | 69.12 | 97.25 | 137.12 | 51.76 | 26.17 | 52.36 |
| ff_hot_vicm025 | 68.92 | 97.22 | 137.09 | 51.76 | 26.23 | 52.80 |
| ff_hot_vicm032 | 68.69 | 97.17 | 137.04 | 51.76 | 26.33 | 53.22 |
| ff_hot_vincm055 | 68.60 | 97.15 | 137.01 | 51.76 | 26.38 | 53.34 |
| ff_hot_vincm065 | 68.91 | 97.22 | 137.09 | 51.76 | 26.23 | 52.81 |
| ff_hot_wcs | 69.16 | 97.27 | 138.34 | 55.37 | 26.64 | 52.92 |
| ss_cold_bcs | 68.24 | 94.68 | 124.64 | 49.31 | 27.21 | 55.79 |
| ss_cold_high_cm | 68.30 | 94.78 | 126.11 | 53.01 | 28.04 | 55.87 |
| ss_cold_low_cm | 69.11 | 95.07 | 126.22 | 53.01 | 27.08 | 54.85 |
| ss_cold_vicm025 | 68.85 | 95.00 | 126.20 | 53.01 | 27.28 | 55.24 |
| ss_cold_vicm032 | 68.52 | 94.89 | 126.16 | 53.01 | 27.66 | 55.65 |
| ss_cold_vincm055 | 68.39 | 94.82 | 126.13 | 53.01 | 27.87 | 55.78 |
| ss_cold_vincm065 | 68.85 | 95.00 | 126.20 | 53.01 | 27.28 | 55.25 |

### function, 5 MS/s

| Corner | error (mV) | output CM (mV) | track vod (mV) | track vx (mV) | CM in track (mV) | lowest OTA input (mV) |
|---|---|---|---|---|---|---|
| ff_hot_high_cm | 2.58 | 4.05 | 0.05 | 1.06 | 30.92 | 55.33 |
| ff_hot_low | 3.09 | 2.65 | 0.09 | 1.17 | 23.91 | -3.10 |
| ff_hot_low_cm | 3.74 | 3.37 | 0.04 | 0.79 | 28.22 | -90.24 |
| ff_hot_vicm025 | 3.16 | 3.44 | 0.04 | 0.84 | 29.20 | -50.64 |
| ff_hot_vicm032 | 2.72 | 3.89 | 0.05 | 1.01 | 29.78 | 13.16 |
| ff_hot_vincm055 | 2.66 | 3.90 | 0.05 | 1.02 | 30.77 | 36.31 |
| ff_hot_vincm065 | 3.09 | 3.66 | 0.04 | 0.91 | 28.63 | -46.12 |
| ff_hot_wcs | 2.61 | 4.16 | 0.05 | 0.98 | 22.19 | -3.15 |
| ss_cold_bcs | 2.43 | 5.60 | 4.80 | 4.11 | 18.71 | 4.84 |
| ss_cold_high_cm | 2.41 | 4.77 | 5.15 | 4.47 | 26.01 | 63.45 |
| ss_cold_low_cm | 2.56 | 4.02 | 4.38 | 3.72 | 12.66 | -83.43 |
| ss_cold_vicm025 | 2.42 | 4.60 | 4.63 | 3.97 | 13.78 | -42.67 |
| ss_cold_vicm032 | 2.46 | 5.62 | 4.93 | 4.24 | 13.29 | 24.54 |
| ss_cold_vincm055 | 2.37 | 4.38 | 5.11 | 4.44 | 25.98 | 43.74 |
| ss_cold_vincm065 | 2.52 | 4.61 | 4.68 | 3.98 | 12.16 | -37.97 |

210 row judgements, 0 not met.

On the schematic the lowest OTA input in the first 10 ns of hold falls to -90 mV at ff_hot_low_cm (-67.9 mV extracted). At the flip the bottom plates move from the sampled input to the output common mode, and the top plates follow by the same step until the OTA moves its outputs, so they start up to 0.3 V below the hold common mode. The top-plate switches see their junctions forward biased by at most 90 mV for a few ns, and the held-sample error there (3.74 mV) stays inside the 6 mV row. This is the review case DR9, which stays listed.
