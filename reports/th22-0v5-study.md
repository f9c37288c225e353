# TH22 at 0.5 V: first sizing of vr_dh__th22_1

vr_dh__th22_1 is the circuit of vr_sh__th22_1 (the source schematic, 12 devices) re-sized for a 0.5 V supply, with nfet_01v8_lvt for every N device and pfet_01v8 for every P device, L 0.15 um. This study picks the widths of its first layout from a short grid of buildable points at tt and checks the choice at ss. The ss figures stand in for the cell until the extracted cell is measured.

## Buildable widths

A device of width W is laid as n fingers side by side, n being the least count with Wmin n <= W <= Fmax n. Wmin is the gate width rule diff/tap.2 of the rule table and Fmax is the height of the device row of the double-height template dh1.

| model | Wmin (um) | Fmax (um) |
|---|---|---|
| nfet_01v8_lvt | 0.42 | 0.455 |
| pfet_01v8 | 0.42 | 1.0 |

The series chains (MNSA with MNSB, MPRA with MPRB) are kept at one finger per device in this study, which was set up before the layout could fold a chain. The other devices may take more fingers.

## Bench

- Corner tt at 27 C, VDD 0.5 V, section tt of the kit's combined model library (sky130.lib.spice).
- Every point of the grid is in one deck with its own supply, its own sources on A and B and 10 fF on Z. The models are loaded once.
- Diffusion areas, perimeters and squares of each device follow the template of the kit's xschem symbol of its model, as in the inverter study ("Chapter 5: Measuring characteristics"). Note that each device of a series chain gets the full diffusion of its own at the inner node.
- Three phases of 2 us each: NULL (A = B = 0, from the operating point), DATA (A and B rise together) and NULL (both fall). Input edges are linear ramps of 10 ns from 0 to VDD. The time step is the phase over 4000 and is also the largest step.
- tr and tf are the 10 % to 90 % times of Z. The delays dr (rise) and df (fall) run from 50 % of A to 50 % of Z.
- The edge imbalance is |tr - tf| / max(tr, tf) and the delay imbalance is |dr - df| / max(dr, df). The imbalance of a point is the larger of the two.
- A point is out when any measure fails, when Z is not under 10 % at the end of the first NULL, or when Z has not passed 90 % at the end of DATA or 10 % at the end of the second NULL.

## Grid

| group | devices | widths (um) |
|---|---|---|
| set chain (N) | MNSA, MNSB | 0.42, 0.455 |
| reset chain (P) | MPRA, MPRB | 0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0 |
| N hold | MNHZ, MNHA, MNHB | 0.42 |
| P hold | MPHZ, MPHA, MPHB | 0.42 |
| output N | MNO | 0.42 |
| output P | MPO | 0.42, 0.7, 1.0, 1.3, 1.6, 2.0 |

That is 84 points. Devices of a group have equal widths.

## Results at tt

Times in ns, widths in um, imbalances in %. The total is the sum of the widths of all 12 devices. The last three figures are the edge imbalance, the delay imbalance and the imbalance the selector ranks by.

| point | set | reset | output P | fingers P | total | tr | delay rise | tf | delay fall | edge | delay | imbalance | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p001 | 0.42 | 0.42 | 0.42 | 1 | 5.04 | 272.4309 | 233.0975 | 140.1412 | 213.682 | 48.559 | 8.329 | 48.559 | pass |
| p002 | 0.42 | 0.42 | 0.7 | 1 | 5.32 | 170.0895 | 172.1697 | 143.1218 | 226.519 | 15.855 | 23.993 | 23.993 | pass |
| p003 | 0.42 | 0.42 | 1.0 | 1 | 5.62 | 154.7755 | 166.8495 | 146.3042 | 239.8226 | 5.473 | 30.428 | 30.428 | pass |
| p004 | 0.42 | 0.42 | 1.3 | 2 | 5.92 | 95.09374 | 142.9271 | 146.8786 | 249.4803 | 35.257 | 42.710 | 42.710 | pass |
| p005 | 0.42 | 0.42 | 1.6 | 2 | 6.22 | 90.02036 | 144.4687 | 149.5405 | 262.3979 | 39.802 | 44.943 | 44.943 | pass |
| p006 | 0.42 | 0.42 | 2.0 | 2 | 6.62 | 88.25269 | 149.9392 | 153.1281 | 279.4081 | 42.367 | 46.337 | 46.337 | pass |
| p007 | 0.42 | 0.5 | 0.42 | 1 | 5.2 | 272.5416 | 234.835 | 137.4699 | 188.4757 | 49.560 | 19.741 | 49.560 | pass |
| p008 | 0.42 | 0.5 | 0.7 | 1 | 5.48 | 170.2061 | 173.8879 | 140.1489 | 199.0517 | 17.659 | 12.642 | 17.659 | pass |
| p009 | 0.42 | 0.5 | 1.0 | 1 | 5.78 | 154.9118 | 168.5677 | 143.0133 | 210.018 | 7.681 | 19.737 | 19.737 | pass |
| p010 | 0.42 | 0.5 | 1.3 | 2 | 6.08 | 95.27565 | 144.6271 | 143.2504 | 217.7058 | 33.490 | 33.568 | 33.568 | pass |
| p011 | 0.42 | 0.5 | 1.6 | 2 | 6.38 | 90.23321 | 146.167 | 145.5658 | 228.2889 | 38.012 | 35.973 | 38.012 | pass |
| p012 | 0.42 | 0.5 | 2.0 | 2 | 6.78 | 88.49464 | 151.6358 | 148.6828 | 242.2364 | 40.481 | 37.402 | 40.481 | pass |
| p013 | 0.42 | 0.6 | 0.42 | 1 | 5.4 | 272.6565 | 236.8901 | 136.2349 | 176.2536 | 50.034 | 25.597 | 50.034 | pass |
| p014 | 0.42 | 0.6 | 0.7 | 1 | 5.68 | 170.3374 | 175.9258 | 138.7796 | 185.6359 | 18.527 | 5.231 | 18.527 | pass |
| p015 | 0.42 | 0.6 | 1.0 | 1 | 5.98 | 155.0707 | 170.606 | 141.5005 | 195.3657 | 8.751 | 12.674 | 12.674 | pass |
| p016 | 0.42 | 0.6 | 1.3 | 2 | 6.28 | 95.49741 | 146.6443 | 141.5829 | 202.0152 | 32.550 | 27.409 | 32.550 | pass |
| p017 | 0.42 | 0.6 | 1.6 | 2 | 6.58 | 90.493 | 148.1802 | 143.7395 | 211.3611 | 37.044 | 29.892 | 37.044 | pass |
| p018 | 0.42 | 0.6 | 2.0 | 2 | 6.98 | 88.79145 | 153.644 | 146.6393 | 223.6841 | 39.449 | 31.312 | 39.449 | pass |
| p019 | 0.42 | 0.7 | 0.42 | 1 | 5.6 | 272.746 | 238.8539 | 135.7417 | 171.4612 | 50.231 | 28.215 | 50.231 | pass |
| p020 | 0.42 | 0.7 | 0.7 | 1 | 5.88 | 170.4513 | 177.8809 | 138.2326 | 180.2765 | 18.902 | 1.329 | 18.902 | pass |
| p021 | 0.42 | 0.7 | 1.0 | 1 | 6.18 | 155.2145 | 172.557 | 140.895 | 189.42 | 9.226 | 8.902 | 9.226 | chosen |
| p022 | 0.42 | 0.7 | 1.3 | 2 | 6.48 | 95.70908 | 148.5785 | 140.9155 | 195.5773 | 32.081 | 24.031 | 32.081 | pass |
| p023 | 0.42 | 0.7 | 1.6 | 2 | 6.78 | 90.74483 | 150.1092 | 143.0076 | 204.3366 | 36.545 | 26.538 | 36.545 | pass |
| p024 | 0.42 | 0.7 | 2.0 | 2 | 7.18 | 89.0799 | 155.566 | 145.8173 | 215.8891 | 38.910 | 27.942 | 38.910 | pass |
| p025 | 0.42 | 0.8 | 0.42 | 1 | 5.8 | 272.8165 | 240.7655 | 135.5598 | 170.1026 | 50.311 | 29.349 | 50.311 | pass |
| p026 | 0.42 | 0.8 | 0.7 | 1 | 6.08 | 170.5529 | 179.7872 | 138.0294 | 178.6339 | 19.069 | 0.641 | 19.069 | pass |
| p027 | 0.42 | 0.8 | 1.0 | 1 | 6.38 | 155.3465 | 174.4622 | 140.6672 | 187.485 | 9.449 | 6.946 | 9.449 | pass |
| p028 | 0.42 | 0.8 | 1.3 | 2 | 6.68 | 95.91503 | 150.4678 | 140.6643 | 193.3954 | 31.813 | 22.197 | 31.813 | pass |
| p029 | 0.42 | 0.8 | 1.6 | 2 | 6.98 | 90.99075 | 151.9926 | 142.7286 | 201.8626 | 36.249 | 24.705 | 36.249 | pass |
| p030 | 0.42 | 0.8 | 2.0 | 2 | 7.38 | 89.36155 | 157.4412 | 145.5002 | 213.0316 | 38.583 | 26.095 | 38.583 | pass |
| p031 | 0.42 | 0.9 | 0.42 | 1 | 6.0 | 272.8754 | 242.6476 | 135.4899 | 169.9906 | 50.347 | 29.943 | 50.347 | pass |
| p032 | 0.42 | 0.9 | 0.7 | 1 | 6.28 | 170.6469 | 181.6671 | 137.9491 | 178.3425 | 19.161 | 1.830 | 19.161 | pass |
| p033 | 0.42 | 0.9 | 1.0 | 1 | 6.58 | 155.473 | 176.3434 | 140.5742 | 187.0102 | 9.583 | 5.704 | 9.583 | pass |
| p034 | 0.42 | 0.9 | 1.3 | 2 | 6.88 | 96.11673 | 152.3316 | 140.5602 | 192.7643 | 31.619 | 20.975 | 31.619 | pass |
| p035 | 0.42 | 0.9 | 1.6 | 2 | 7.18 | 91.23306 | 153.8506 | 142.6109 | 201.0487 | 36.027 | 23.476 | 36.027 | pass |
| p036 | 0.42 | 0.9 | 2.0 | 2 | 7.58 | 89.64101 | 159.2905 | 145.3608 | 211.9776 | 38.332 | 24.855 | 38.332 | pass |
| p037 | 0.42 | 1.0 | 0.42 | 1 | 6.2 | 272.9274 | 244.5135 | 135.4517 | 170.2384 | 50.371 | 30.377 | 50.371 | pass |
| p038 | 0.42 | 1.0 | 0.7 | 1 | 6.48 | 170.7376 | 183.5326 | 137.9029 | 178.4457 | 19.231 | 2.772 | 19.231 | pass |
| p039 | 0.42 | 1.0 | 1.0 | 1 | 6.78 | 155.5965 | 178.2091 | 140.5182 | 186.9657 | 9.691 | 4.684 | 9.691 | pass |
| p040 | 0.42 | 1.0 | 1.3 | 2 | 7.08 | 96.31991 | 154.1808 | 140.4967 | 192.5938 | 31.443 | 19.945 | 31.443 | pass |
| p041 | 0.42 | 1.0 | 1.6 | 2 | 7.38 | 91.47526 | 155.6952 | 142.5353 | 200.7309 | 35.823 | 22.436 | 35.823 | pass |
| p042 | 0.42 | 1.0 | 2.0 | 2 | 7.78 | 89.92037 | 161.1263 | 145.2692 | 211.467 | 38.101 | 23.805 | 38.101 | pass |
| p043 | 0.455 | 0.42 | 0.42 | 1 | 5.11 | 272.0342 | 227.1942 | 140.2346 | 215.6401 | 48.450 | 5.086 | 48.450 | pass |
| p044 | 0.455 | 0.42 | 0.7 | 1 | 5.39 | 169.531 | 165.6389 | 143.2222 | 228.4778 | 15.519 | 27.503 | 27.503 | pass |
| p045 | 0.455 | 0.42 | 1.0 | 1 | 5.69 | 154.0574 | 159.6966 | 146.4102 | 241.7848 | 4.964 | 33.951 | 33.951 | pass |
| p046 | 0.455 | 0.42 | 1.3 | 2 | 5.99 | 93.97605 | 135.3225 | 146.9913 | 251.4431 | 36.067 | 46.182 | 46.182 | pass |
| p047 | 0.455 | 0.42 | 1.6 | 2 | 6.29 | 88.62574 | 136.2664 | 149.6582 | 264.364 | 40.781 | 48.455 | 48.455 | pass |
| p048 | 0.455 | 0.42 | 2.0 | 2 | 6.69 | 86.52939 | 140.9632 | 153.2514 | 281.3775 | 43.538 | 49.902 | 49.902 | pass |
| p049 | 0.455 | 0.5 | 0.42 | 1 | 5.27 | 272.1349 | 228.763 | 137.5369 | 190.0384 | 49.460 | 16.928 | 49.460 | pass |
| p050 | 0.455 | 0.5 | 0.7 | 1 | 5.55 | 169.6313 | 167.1893 | 140.2208 | 200.6142 | 17.338 | 16.661 | 17.338 | pass |
| p051 | 0.455 | 0.5 | 1.0 | 1 | 5.85 | 154.1738 | 161.2481 | 143.089 | 211.5834 | 7.190 | 23.790 | 23.790 | pass |
| p052 | 0.455 | 0.5 | 1.3 | 2 | 6.15 | 94.12911 | 136.858 | 143.3315 | 219.2702 | 34.328 | 37.585 | 37.585 | pass |
| p053 | 0.455 | 0.5 | 1.6 | 2 | 6.45 | 88.80661 | 137.8012 | 145.6505 | 229.8562 | 39.028 | 40.049 | 40.049 | pass |
| p054 | 0.455 | 0.5 | 2.0 | 2 | 6.85 | 86.73482 | 142.4972 | 148.7721 | 243.807 | 41.700 | 41.553 | 41.700 | pass |
| p055 | 0.455 | 0.6 | 0.42 | 1 | 5.47 | 272.239 | 230.6204 | 136.2908 | 177.6068 | 49.937 | 22.987 | 49.937 | pass |
| p056 | 0.455 | 0.6 | 0.7 | 1 | 5.75 | 169.7438 | 169.0328 | 138.8394 | 186.9886 | 18.206 | 9.603 | 18.206 | pass |
| p057 | 0.455 | 0.6 | 1.0 | 1 | 6.05 | 154.3079 | 163.0895 | 141.5632 | 196.7207 | 8.259 | 17.096 | 17.096 | pass |
| p058 | 0.455 | 0.6 | 1.3 | 2 | 6.35 | 94.31483 | 138.6812 | 141.6496 | 203.3682 | 33.417 | 31.808 | 33.417 | pass |
| p059 | 0.455 | 0.6 | 1.6 | 2 | 6.65 | 89.02545 | 139.6219 | 143.8094 | 212.7166 | 38.095 | 34.362 | 38.095 | pass |
| p060 | 0.455 | 0.6 | 2.0 | 2 | 7.05 | 86.98704 | 144.3144 | 146.713 | 225.0427 | 40.709 | 35.872 | 40.709 | pass |
| p061 | 0.455 | 0.7 | 0.42 | 1 | 5.67 | 272.3195 | 232.3956 | 135.7938 | 172.7147 | 50.134 | 25.681 | 50.134 | pass |
| p062 | 0.455 | 0.7 | 0.7 | 1 | 5.95 | 169.8398 | 170.7986 | 138.2879 | 181.5296 | 18.577 | 5.911 | 18.577 | pass |
| p063 | 0.455 | 0.7 | 1.0 | 1 | 6.25 | 154.4276 | 164.8552 | 140.9529 | 190.6752 | 8.726 | 13.541 | 13.541 | pass |
| p064 | 0.455 | 0.7 | 1.3 | 2 | 6.55 | 94.49165 | 140.4304 | 140.9777 | 196.8301 | 32.974 | 28.654 | 32.974 | pass |
| p065 | 0.455 | 0.7 | 1.6 | 2 | 6.85 | 89.23803 | 141.3677 | 143.0718 | 205.5916 | 37.627 | 31.239 | 37.627 | pass |
| p066 | 0.455 | 0.7 | 2.0 | 2 | 7.25 | 87.23036 | 146.0552 | 145.8849 | 217.1468 | 40.206 | 32.739 | 40.206 | pass |
| p067 | 0.455 | 0.8 | 0.42 | 1 | 5.87 | 272.3822 | 234.1238 | 135.611 | 171.3066 | 50.213 | 26.831 | 50.213 | pass |
| p068 | 0.455 | 0.8 | 0.7 | 1 | 6.15 | 169.9234 | 172.5222 | 138.0833 | 179.8374 | 18.738 | 4.068 | 18.738 | pass |
| p069 | 0.455 | 0.8 | 1.0 | 1 | 6.45 | 154.5371 | 166.578 | 140.7239 | 188.6906 | 8.938 | 11.719 | 11.719 | pass |
| p070 | 0.455 | 0.8 | 1.3 | 2 | 6.75 | 94.66249 | 142.1394 | 140.7242 | 194.5985 | 32.732 | 26.958 | 32.732 | pass |
| p071 | 0.455 | 0.8 | 1.6 | 2 | 7.05 | 89.44385 | 143.073 | 142.7914 | 203.0678 | 37.360 | 29.544 | 37.360 | pass |
| p072 | 0.455 | 0.8 | 2.0 | 2 | 7.45 | 87.46925 | 147.7544 | 145.5658 | 214.2393 | 39.911 | 31.033 | 39.911 | pass |
| p073 | 0.455 | 0.9 | 0.42 | 1 | 6.07 | 272.434 | 235.8253 | 135.5411 | 171.1639 | 50.248 | 27.419 | 50.248 | pass |
| p074 | 0.455 | 0.9 | 0.7 | 1 | 6.35 | 170.0005 | 174.2219 | 138.0034 | 179.5154 | 18.822 | 2.949 | 18.822 | pass |
| p075 | 0.455 | 0.9 | 1.0 | 1 | 6.65 | 154.6399 | 168.2762 | 140.6307 | 188.185 | 9.059 | 10.579 | 10.579 | pass |
| p076 | 0.455 | 0.9 | 1.3 | 2 | 6.95 | 94.83082 | 143.8254 | 140.6205 | 193.9367 | 32.563 | 25.839 | 32.563 | pass |
| p077 | 0.455 | 0.9 | 1.6 | 2 | 7.25 | 89.64793 | 144.7557 | 142.6724 | 202.2229 | 37.165 | 28.418 | 37.165 | pass |
| p078 | 0.455 | 0.9 | 2.0 | 2 | 7.65 | 87.70458 | 149.4311 | 145.4261 | 213.1545 | 39.691 | 29.895 | 39.691 | pass |
| p079 | 0.455 | 1.0 | 0.42 | 1 | 6.27 | 272.4793 | 237.5122 | 135.5026 | 171.3875 | 50.270 | 27.841 | 50.270 | pass |
| p080 | 0.455 | 1.0 | 0.7 | 1 | 6.55 | 170.0743 | 175.909 | 137.9568 | 179.5941 | 18.884 | 2.052 | 18.884 | pass |
| p081 | 0.455 | 1.0 | 1.0 | 1 | 6.85 | 154.7407 | 169.9638 | 140.5736 | 188.1161 | 9.155 | 9.650 | 9.650 | pass |
| p082 | 0.455 | 1.0 | 1.3 | 2 | 7.15 | 94.9985 | 145.5021 | 140.5555 | 193.7417 | 32.412 | 24.899 | 32.412 | pass |
| p083 | 0.455 | 1.0 | 1.6 | 2 | 7.45 | 89.85085 | 146.4254 | 142.5966 | 201.8809 | 36.989 | 27.469 | 36.989 | pass |
| p084 | 0.455 | 1.0 | 2.0 | 2 | 7.85 | 87.94064 | 151.0955 | 145.3336 | 212.6194 | 39.490 | 28.936 | 39.490 | pass |

84 points pass and 0 are out.

Over the passing points tr runs from 86.52939 to 272.9274 ns and tf from 135.4517 to 153.2514 ns. The delay rise runs from 135.3225 to 244.5135 ns and the delay fall from 169.9906 to 281.3775 ns.

## Choice

The selector takes the least imbalance, and among the points whose imbalance is at most 0.5 % (absolute) above the least, the smaller total width. A point that is out is never taken. If the taken point does not complete every transition at ss, the next point by the same order is taken.

At tt the least imbalance is 9.226 %. The points at most 0.5 % above it are p021 (total 6.18 um, 9.226 %), p027 (total 6.38 um, 9.449 %), p033 (total 6.58 um, 9.583 %), p039 (total 6.78 um, 9.691 %), p081 (total 6.85 um, 9.650 %), and the selector takes p021. At p021 the edge imbalance is the larger (9.226 % edge, 8.902 % delay).

Earlier runs of this study ranked the points by the edge imbalance alone. The delay imbalance was added because an NCL gate passes DATA and NULL wavefronts in turn, and its rise and fall delays matter as much as its two edges.

By the edge imbalance alone the selector would take p045 at tt (set 0.455 um, reset 0.42 um in 1 finger, output P 1.0 um in 1 finger; tr 154.0574 ns, tf 146.4102 ns, delay rise 159.6966 ns, delay fall 241.7848 ns, edge imbalance 4.964 %, delay imbalance 33.951 %). Its slower delay is 1.51 times its faster one.

The sizes written before this run were those of p021, and this run keeps them.

With the chains of p021, the output P device sets the balance:

| output P (um) | fingers | tr (ns) | tf (ns) | delay rise (ns) | delay fall (ns) | edge (%) | delay (%) | imbalance (%) |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 1 | 272.746 | 135.7417 | 238.8539 | 171.4612 | 50.231 | 28.215 | 50.231 |
| 0.7 | 1 | 170.4513 | 138.2326 | 177.8809 | 180.2765 | 18.902 | 1.329 | 18.902 |
| 1.0 | 1 | 155.2145 | 140.895 | 172.557 | 189.42 | 9.226 | 8.902 | 9.226 |
| 1.3 | 2 | 95.70908 | 140.9155 | 148.5785 | 195.5773 | 32.081 | 24.031 | 32.081 |
| 1.6 | 2 | 90.74483 | 143.0076 | 150.1092 | 204.3366 | 36.545 | 26.538 | 36.545 |
| 2.0 | 2 | 89.0799 | 145.8173 | 155.566 | 215.8891 | 38.910 | 27.942 | 38.910 |

The chosen point is p021. Its sizes are written to sizing/study/th22_0v5.tsv.

| device | model | W (um) | L (um) | fingers |
|---|---|---|---|---|
| MNSA | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MNSB | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MNHZ | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MNHA | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MNHB | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MPRA | pfet_01v8 | 0.7 | 0.15 | 1 |
| MPRB | pfet_01v8 | 0.7 | 0.15 | 1 |
| MPHZ | pfet_01v8 | 0.42 | 0.15 | 1 |
| MPHA | pfet_01v8 | 0.42 | 0.15 | 1 |
| MPHB | pfet_01v8 | 0.42 | 0.15 | 1 |
| MNO | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| MPO | pfet_01v8 | 1.0 | 0.15 | 1 |

## Check at ss

The chosen point was simulated alone at ss, -40 C, VDD 0.5 V (section ss of the same library) with phases of 200 us and the same input ramps, steps and checks. Every transition completes. The ss delays and slews stand in for the cell until the extracted cell is measured.

| corner | tr (ns) | delay rise (ns) | tf (ns) | delay fall (ns) | edge (%) | delay (%) | imbalance (%) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 155.2145 | 172.557 | 140.895 | 189.42 | 9.226 | 8.902 | 9.226 |
| ss, -40 C | 19193.52 | 19355.45 | 14503.4 | 19000.02 | 24.436 | 1.836 | 24.436 |

## Run

- Command: `python3 sizing/study.py th22 --runs build/h-final/runs` from the project root, with PDK_ROOT set to the kit.
- ngspice-45, batch mode, one thread, the kit's spinit lines in each run folder's .spiceinit.
- Commit 5fb9626. The working tree had 3 changed or untracked files, so the figures may not be those of the commit alone.
- The tt sweep took 131.6 s and the ss runs 8.9 s of wall time, 140.5 s in all.
- The sweep deck is tests/cases/sizing/th22_0v5.sp. It runs as it is with ngspice given PDK_ROOT and the .spiceinit above.
- Not run: other corners, supplies or loads, and the extracted cell.
