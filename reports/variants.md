# Stack-forcing variants: leakage against delay

Written by `jleak variants` and `jleak variants-publish` from out/variants: 27 results, one per cell x flavour x corner.

Engines: ngspice for every number in the tables and the Liberty (leakage per state, sleep runs, delays); the own MNA solver computes the same states' leakage, active and asleep, beside it (see *Own solver against ngspice*).

## Leakage against added delay

![leakage against added delay](variants.svg)

Leakage: mean over states, relative to the original's active mean (the sleepy keeper: its sleep mode; its active mode is in the table below). Added delay: the worse of CLK→output rise and fall (ICGx1: CLK→GCLK with ENA=1, rise and fall of the enabled pulse), relative to the original's, schematic netlists, 20 ps input ramp, 2 fF load.

| cell | variant | flavour | corner | leakage / original | added delay | leakage × (1 + added delay) |
|---|---|---|---|---|---|---|
| DFFHQNx1 | split footer | L | FF_M40C | 0.728 | +128.5 % | 1.663 |
| DFFHQNx1 | split footer, delay-aware | L | FF_M40C | 0.846 | +2.4 % | 0.866 |
| DFFHQNx1 | sleepy keeper | L | FF_M40C | 0.495 | +19.8 % | 0.592 |
| DFFHQNx1 | split footer | L | SS_125C | 0.609 | +138.4 % | 1.452 |
| DFFHQNx1 | split footer, delay-aware | L | SS_125C | 0.765 | +3.8 % | 0.795 |
| DFFHQNx1 | sleepy keeper | L | SS_125C | 0.592 | +29.1 % | 0.765 |
| DFFHQNx1 | split footer | L | SS_150C | 0.603 | +139.2 % | 1.443 |
| DFFHQNx1 | split footer, delay-aware | L | SS_150C | 0.763 | +3.8 % | 0.792 |
| DFFHQNx1 | sleepy keeper | L | SS_150C | 0.598 | +29.4 % | 0.774 |
| DFFHQNx1 | split footer | R | FF_M40C | 0.857 | +107.3 % | 1.776 |
| DFFHQNx1 | split footer, delay-aware | R | FF_M40C | 0.905 | -0.5 % | 0.900 |
| DFFHQNx1 | sleepy keeper | R | FF_M40C | 0.359 | +20.5 % | 0.432 |
| DFFHQNx1 | split footer | R | SS_125C | 0.589 | +143.1 % | 1.432 |
| DFFHQNx1 | split footer, delay-aware | R | SS_125C | 0.753 | +4.0 % | 0.783 |
| DFFHQNx1 | sleepy keeper | R | SS_125C | 0.608 | +30.9 % | 0.796 |
| DFFHQNx1 | split footer | R | SS_150C | 0.583 | +143.6 % | 1.421 |
| DFFHQNx1 | split footer, delay-aware | R | SS_150C | 0.750 | +4.1 % | 0.781 |
| DFFHQNx1 | sleepy keeper | R | SS_150C | 0.614 | +31.0 % | 0.804 |
| DFFHQNx1 | split footer | SL | FF_M40C | 0.655 | +132.0 % | 1.520 |
| DFFHQNx1 | split footer, delay-aware | SL | FF_M40C | 0.767 | -4.9 % | 0.730 |
| DFFHQNx1 | sleepy keeper | SL | FF_M40C | 0.452 | +19.8 % | 0.541 |
| DFFHQNx1 | split footer | SL | SS_125C | 0.617 | +133.7 % | 1.441 |
| DFFHQNx1 | split footer, delay-aware | SL | SS_125C | 0.772 | +2.8 % | 0.794 |
| DFFHQNx1 | sleepy keeper | SL | SS_125C | 0.536 | +31.6 % | 0.706 |
| DFFHQNx1 | split footer | SL | SS_150C | 0.614 | +134.7 % | 1.441 |
| DFFHQNx1 | split footer, delay-aware | SL | SS_150C | 0.773 | +2.8 % | 0.794 |
| DFFHQNx1 | sleepy keeper | SL | SS_150C | 0.552 | +32.1 % | 0.729 |
| DHLx1 | split footer | L | FF_M40C | 0.681 | +186.4 % | 1.950 |
| DHLx1 | split footer, delay-aware | L | FF_M40C | 0.927 | +1.6 % | 0.942 |
| DHLx1 | sleepy keeper | L | FF_M40C | 0.497 | +29.6 % | 0.644 |
| DHLx1 | split footer | L | SS_125C | 0.550 | +167.3 % | 1.470 |
| DHLx1 | split footer, delay-aware | L | SS_125C | 0.890 | +2.3 % | 0.911 |
| DHLx1 | sleepy keeper | L | SS_125C | 0.605 | +40.0 % | 0.847 |
| DHLx1 | split footer | L | SS_150C | 0.543 | +167.8 % | 1.455 |
| DHLx1 | split footer, delay-aware | L | SS_150C | 0.890 | +2.2 % | 0.910 |
| DHLx1 | sleepy keeper | L | SS_150C | 0.613 | +40.1 % | 0.858 |
| DHLx1 | split footer | R | FF_M40C | 0.793 | +180.3 % | 2.223 |
| DHLx1 | split footer, delay-aware | R | FF_M40C | 0.942 | -0.4 % | 0.939 |
| DHLx1 | sleepy keeper | R | FF_M40C | 0.378 | +30.8 % | 0.495 |
| DHLx1 | split footer | R | SS_125C | 0.527 | +173.2 % | 1.440 |
| DHLx1 | split footer, delay-aware | R | SS_125C | 0.884 | +2.8 % | 0.909 |
| DHLx1 | sleepy keeper | R | SS_125C | 0.628 | +42.6 % | 0.895 |
| DHLx1 | split footer | R | SS_150C | 0.520 | +173.7 % | 1.423 |
| DHLx1 | split footer, delay-aware | R | SS_150C | 0.883 | +2.8 % | 0.908 |
| DHLx1 | sleepy keeper | R | SS_150C | 0.636 | +42.5 % | 0.907 |
| DHLx1 | split footer | SL | FF_M40C | 0.559 | +191.3 % | 1.629 |
| DHLx1 | split footer, delay-aware | SL | FF_M40C | 0.907 | +1.1 % | 0.917 |
| DHLx1 | sleepy keeper | SL | FF_M40C | 0.433 | +28.8 % | 0.558 |
| DHLx1 | split footer | SL | SS_125C | 0.559 | +160.6 % | 1.456 |
| DHLx1 | split footer, delay-aware | SL | SS_125C | 0.895 | +0.5 % | 0.900 |
| DHLx1 | sleepy keeper | SL | SS_125C | 0.543 | +42.5 % | 0.774 |
| DHLx1 | split footer | SL | SS_150C | 0.556 | +161.4 % | 1.453 |
| DHLx1 | split footer, delay-aware | SL | SS_150C | 0.897 | +0.2 % | 0.899 |
| DHLx1 | sleepy keeper | SL | SS_150C | 0.565 | +42.6 % | 0.805 |
| ICGx1 | split footer | L | FF_M40C | 0.825 | +194.9 % | 2.434 |
| ICGx1 | split footer, delay-aware | L | FF_M40C | 0.886 | -1.0 % | 0.877 |
| ICGx1 | sleepy keeper | L | FF_M40C | 0.440 | +35.3 % | 0.595 |
| ICGx1 | split footer | L | SS_125C | 0.581 | +218.6 % | 1.850 |
| ICGx1 | split footer, delay-aware | L | SS_125C | 0.696 | -1.0 % | 0.689 |
| ICGx1 | sleepy keeper | L | SS_125C | 0.405 | +39.9 % | 0.567 |
| ICGx1 | split footer | L | SS_150C | 0.576 | +219.6 % | 1.840 |
| ICGx1 | split footer, delay-aware | L | SS_150C | 0.692 | -1.0 % | 0.685 |
| ICGx1 | sleepy keeper | L | SS_150C | 0.408 | +39.8 % | 0.571 |
| ICGx1 | split footer | R | FF_M40C | 0.982 | +178.5 % | 2.735 |
| ICGx1 | split footer, delay-aware | R | FF_M40C | 0.953 | -1.1 % | 0.942 |
| ICGx1 | sleepy keeper | R | FF_M40C | 0.385 | +34.7 % | 0.518 |
| ICGx1 | split footer | R | SS_125C | 0.561 | +223.7 % | 1.816 |
| ICGx1 | split footer, delay-aware | R | SS_125C | 0.682 | -1.1 % | 0.675 |
| ICGx1 | sleepy keeper | R | SS_125C | 0.413 | +41.6 % | 0.585 |
| ICGx1 | split footer | R | SS_150C | 0.556 | +224.6 % | 1.804 |
| ICGx1 | split footer, delay-aware | R | SS_150C | 0.678 | -1.1 % | 0.670 |
| ICGx1 | sleepy keeper | R | SS_150C | 0.416 | +41.5 % | 0.589 |
| ICGx1 | split footer | SL | FF_M40C | 0.729 | +197.9 % | 2.173 |
| ICGx1 | split footer, delay-aware | SL | FF_M40C | 0.813 | -0.8 % | 0.806 |
| ICGx1 | sleepy keeper | SL | FF_M40C | 0.335 | +32.7 % | 0.445 |
| ICGx1 | split footer | SL | SS_125C | 0.589 | +211.8 % | 1.837 |
| ICGx1 | split footer, delay-aware | SL | SS_125C | 0.702 | -0.9 % | 0.696 |
| ICGx1 | sleepy keeper | SL | SS_125C | 0.366 | +41.9 % | 0.519 |
| ICGx1 | split footer | SL | SS_150C | 0.587 | +212.7 % | 1.837 |
| ICGx1 | split footer, delay-aware | SL | SS_150C | 0.701 | -0.8 % | 0.695 |
| ICGx1 | sleepy keeper | SL | SS_150C | 0.375 | +41.8 % | 0.532 |

Lowest leakage-delay product: **DFFHQNx1 sleepy keeper R at FF_M40C** (0.432: leakage × 0.359, delay +20.5 %).

## Per cell, flavour and corner

| cell | corner | cell name | devices | active mean pW | sleep mean pW | states lost in sleep | rise ps | fall ps |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 L | FF_M40C | DFFHQNx1_ASAP7_75t_L | 24 | 120.8 | – | – | 19.5 | 20.0 |
| DFFHQNx1 L | FF_M40C | DFFHQNx1_SF_ASAP7_75t_L | 28 | 87.9 | – | – | 44.5 | 42.9 |
| DFFHQNx1 L | FF_M40C | DFFHQNx1_SD_ASAP7_75t_L | 28 | 102.2 | – | – | 20.0 | 19.8 |
| DFFHQNx1 L | FF_M40C | DFFHQNx1_SK_ASAP7_75t_L | 30 | 131.6 | 59.7 | none | 23.4 | 23.6 |
| DFFHQNx1 L | SS_125C | DFFHQNx1_ASAP7_75t_L | 24 | 34722.6 | – | – | 35.6 | 37.2 |
| DFFHQNx1 L | SS_125C | DFFHQNx1_SF_ASAP7_75t_L | 28 | 21147.3 | – | – | 84.8 | 38.3 |
| DFFHQNx1 L | SS_125C | DFFHQNx1_SD_ASAP7_75t_L | 28 | 26578.7 | – | – | 35.8 | 38.6 |
| DFFHQNx1 L | SS_125C | DFFHQNx1_SK_ASAP7_75t_L | 30 | 34871.8 | 20568.1 | none | 45.9 | 45.8 |
| DFFHQNx1 L | SS_150C | DFFHQNx1_ASAP7_75t_L | 24 | 68468.8 | – | – | 35.8 | 37.4 |
| DFFHQNx1 L | SS_150C | DFFHQNx1_SF_ASAP7_75t_L | 28 | 41310.7 | – | – | 85.7 | 38.7 |
| DFFHQNx1 L | SS_150C | DFFHQNx1_SD_ASAP7_75t_L | 28 | 52222.0 | – | – | 36.0 | 38.9 |
| DFFHQNx1 L | SS_150C | DFFHQNx1_SK_ASAP7_75t_L | 30 | 68682.5 | 40966.0 | none | 46.3 | 46.4 |
| DFFHQNx1 R | FF_M40C | DFFHQNx1_ASAP7_75t_R | 24 | 67.9 | – | – | 23.5 | 24.6 |
| DFFHQNx1 R | FF_M40C | DFFHQNx1_SF_ASAP7_75t_R | 28 | 58.2 | – | – | 48.8 | 41.7 |
| DFFHQNx1 R | FF_M40C | DFFHQNx1_SD_ASAP7_75t_R | 27 | 61.4 | – | – | 23.4 | 24.3 |
| DFFHQNx1 R | FF_M40C | DFFHQNx1_SK_ASAP7_75t_R | 30 | 75.8 | 24.4 | none | 28.4 | 29.1 |
| DFFHQNx1 R | SS_125C | DFFHQNx1_ASAP7_75t_R | 24 | 5813.1 | – | – | 45.8 | 49.4 |
| DFFHQNx1 R | SS_125C | DFFHQNx1_SF_ASAP7_75t_R | 28 | 3424.8 | – | – | 111.4 | 49.8 |
| DFFHQNx1 R | SS_125C | DFFHQNx1_SD_ASAP7_75t_R | 28 | 4377.2 | – | – | 46.5 | 51.4 |
| DFFHQNx1 R | SS_125C | DFFHQNx1_SK_ASAP7_75t_R | 30 | 5833.5 | 3534.6 | none | 60.0 | 61.6 |
| DFFHQNx1 R | SS_150C | DFFHQNx1_ASAP7_75t_R | 24 | 12821.3 | – | – | 45.9 | 49.6 |
| DFFHQNx1 R | SS_150C | DFFHQNx1_SF_ASAP7_75t_R | 28 | 7477.8 | – | – | 111.9 | 50.2 |
| DFFHQNx1 R | SS_150C | DFFHQNx1_SD_ASAP7_75t_R | 28 | 9611.5 | – | – | 46.5 | 51.6 |
| DFFHQNx1 R | SS_150C | DFFHQNx1_SK_ASAP7_75t_R | 30 | 12860.0 | 7871.5 | none | 60.2 | 61.9 |
| DFFHQNx1 SL | FF_M40C | DFFHQNx1_ASAP7_75t_SL | 24 | 1214.9 | – | – | 17.0 | 17.1 |
| DFFHQNx1 SL | FF_M40C | DFFHQNx1_SF_ASAP7_75t_SL | 28 | 795.8 | – | – | 39.4 | 38.0 |
| DFFHQNx1 SL | FF_M40C | DFFHQNx1_SD_ASAP7_75t_SL | 28 | 932.1 | – | – | 16.2 | 16.3 |
| DFFHQNx1 SL | FF_M40C | DFFHQNx1_SK_ASAP7_75t_SL | 30 | 1225.7 | 548.6 | none | 20.4 | 20.4 |
| DFFHQNx1 SL | SS_125C | DFFHQNx1_ASAP7_75t_SL | 24 | 195447.6 | – | – | 29.4 | 29.9 |
| DFFHQNx1 SL | SS_125C | DFFHQNx1_SF_ASAP7_75t_SL | 28 | 120515.7 | – | – | 68.8 | 30.7 |
| DFFHQNx1 SL | SS_125C | DFFHQNx1_SD_ASAP7_75t_SL | 28 | 150968.8 | – | – | 29.1 | 30.7 |
| DFFHQNx1 SL | SS_125C | DFFHQNx1_SK_ASAP7_75t_SL | 30 | 194047.2 | 104791.5 | none | 38.7 | 37.9 |
| DFFHQNx1 SL | SS_150C | DFFHQNx1_ASAP7_75t_SL | 24 | 342330.6 | – | – | 29.8 | 30.2 |
| DFFHQNx1 SL | SS_150C | DFFHQNx1_SF_ASAP7_75t_SL | 28 | 210075.0 | – | – | 70.0 | 30.9 |
| DFFHQNx1 SL | SS_150C | DFFHQNx1_SD_ASAP7_75t_SL | 28 | 264501.3 | – | – | 29.4 | 31.1 |
| DFFHQNx1 SL | SS_150C | DFFHQNx1_SK_ASAP7_75t_SL | 30 | 338108.1 | 188884.0 | none | 39.4 | 38.6 |
| DHLx1 L | FF_M40C | DHLx1_ASAP7_75t_L | 16 | 98.8 | – | – | 15.5 | 14.6 |
| DHLx1 L | FF_M40C | DHLx1_SF_ASAP7_75t_L | 20 | 67.3 | – | – | 44.3 | 35.1 |
| DHLx1 L | FF_M40C | DHLx1_SD_ASAP7_75t_L | 18 | 91.6 | – | – | 15.7 | 14.6 |
| DHLx1 L | FF_M40C | DHLx1_SK_ASAP7_75t_L | 22 | 109.7 | 49.1 | none | 20.1 | 18.4 |
| DHLx1 L | SS_125C | DHLx1_ASAP7_75t_L | 16 | 28954.7 | – | – | 29.2 | 26.5 |
| DHLx1 L | SS_125C | DHLx1_SF_ASAP7_75t_L | 20 | 15920.5 | – | – | 78.0 | 40.3 |
| DHLx1 L | SS_125C | DHLx1_SD_ASAP7_75t_L | 18 | 25781.0 | – | – | 29.3 | 27.2 |
| DHLx1 L | SS_125C | DHLx1_SK_ASAP7_75t_L | 22 | 29123.8 | 17507.3 | none | 40.9 | 35.1 |
| DHLx1 L | SS_150C | DHLx1_ASAP7_75t_L | 16 | 57112.7 | – | – | 29.4 | 26.8 |
| DHLx1 L | SS_150C | DHLx1_SF_ASAP7_75t_L | 20 | 31033.7 | – | – | 78.8 | 40.5 |
| DHLx1 L | SS_150C | DHLx1_SD_ASAP7_75t_L | 18 | 50816.3 | – | – | 29.5 | 27.3 |
| DHLx1 L | SS_150C | DHLx1_SK_ASAP7_75t_L | 22 | 57401.8 | 35004.2 | none | 41.2 | 35.4 |
| DHLx1 R | FF_M40C | DHLx1_ASAP7_75t_R | 16 | 54.9 | – | – | 18.7 | 17.8 |
| DHLx1 R | FF_M40C | DHLx1_SF_ASAP7_75t_R | 20 | 43.5 | – | – | 52.5 | 41.1 |
| DHLx1 R | FF_M40C | DHLx1_SD_ASAP7_75t_R | 18 | 51.7 | – | – | 18.7 | 17.6 |
| DHLx1 R | FF_M40C | DHLx1_SK_ASAP7_75t_R | 22 | 62.7 | 20.8 | none | 24.5 | 22.5 |
| DHLx1 R | SS_125C | DHLx1_ASAP7_75t_R | 16 | 4844.9 | – | – | 37.5 | 34.4 |
| DHLx1 R | SS_125C | DHLx1_SF_ASAP7_75t_R | 20 | 2552.8 | – | – | 102.6 | 53.6 |
| DHLx1 R | SS_125C | DHLx1_SD_ASAP7_75t_R | 18 | 4284.2 | – | – | 37.9 | 35.4 |
| DHLx1 R | SS_125C | DHLx1_SK_ASAP7_75t_R | 22 | 4866.0 | 3042.5 | none | 53.5 | 47.1 |
| DHLx1 R | SS_150C | DHLx1_ASAP7_75t_R | 16 | 10686.7 | – | – | 37.7 | 34.6 |
| DHLx1 R | SS_150C | DHLx1_SF_ASAP7_75t_R | 20 | 5557.8 | – | – | 103.1 | 53.9 |
| DHLx1 R | SS_150C | DHLx1_SD_ASAP7_75t_R | 18 | 9437.7 | – | – | 38.1 | 35.5 |
| DHLx1 R | SS_150C | DHLx1_SK_ASAP7_75t_R | 22 | 10728.8 | 6798.7 | none | 53.7 | 47.2 |
| DHLx1 SL | FF_M40C | DHLx1_ASAP7_75t_SL | 16 | 1012.4 | – | – | 13.6 | 12.6 |
| DHLx1 SL | FF_M40C | DHLx1_SF_ASAP7_75t_SL | 20 | 566.2 | – | – | 39.6 | 31.4 |
| DHLx1 SL | FF_M40C | DHLx1_SD_ASAP7_75t_SL | 18 | 917.8 | – | – | 13.7 | 12.7 |
| DHLx1 SL | FF_M40C | DHLx1_SK_ASAP7_75t_SL | 22 | 1023.3 | 438.4 | none | 17.5 | 15.9 |
| DHLx1 SL | SS_125C | DHLx1_ASAP7_75t_SL | 16 | 163296.8 | – | – | 24.2 | 21.8 |
| DHLx1 SL | SS_125C | DHLx1_SF_ASAP7_75t_SL | 20 | 91250.1 | – | – | 63.1 | 31.7 |
| DHLx1 SL | SS_125C | DHLx1_SD_ASAP7_75t_SL | 18 | 146188.7 | – | – | 23.8 | 21.9 |
| DHLx1 SL | SS_125C | DHLx1_SK_ASAP7_75t_SL | 22 | 162472.1 | 88738.4 | none | 34.5 | 29.3 |
| DHLx1 SL | SS_150C | DHLx1_ASAP7_75t_SL | 16 | 286408.1 | – | – | 24.5 | 22.1 |
| DHLx1 SL | SS_150C | DHLx1_SF_ASAP7_75t_SL | 20 | 159156.4 | – | – | 64.2 | 32.0 |
| DHLx1 SL | SS_150C | DHLx1_SD_ASAP7_75t_SL | 18 | 256841.1 | – | – | 24.1 | 22.1 |
| DHLx1 SL | SS_150C | DHLx1_SK_ASAP7_75t_SL | 22 | 283850.4 | 161804.4 | none | 35.0 | 29.7 |
| ICGx1 L | FF_M40C | ICGx1_ASAP7_75t_L | 24 | 160.0 | – | – | 9.1 | 9.5 |
| ICGx1 L | FF_M40C | ICGx1_SF_ASAP7_75t_L | 28 | 132.1 | – | – | 26.8 | 23.2 |
| ICGx1 L | FF_M40C | ICGx1_SD_ASAP7_75t_L | 27 | 141.7 | – | – | 9.0 | 9.5 |
| ICGx1 L | FF_M40C | ICGx1_SK_ASAP7_75t_L | 30 | 171.3 | 70.4 | none | 12.3 | 12.2 |
| ICGx1 L | SS_125C | ICGx1_ASAP7_75t_L | 24 | 49781.5 | – | – | 18.6 | 16.9 |
| ICGx1 L | SS_125C | ICGx1_SF_ASAP7_75t_L | 28 | 28911.7 | – | – | 59.2 | 26.6 |
| ICGx1 L | SS_125C | ICGx1_SD_ASAP7_75t_L | 28 | 34651.0 | – | – | 18.4 | 16.7 |
| ICGx1 L | SS_125C | ICGx1_SK_ASAP7_75t_L | 30 | 49822.1 | 20162.9 | none | 26.0 | 22.8 |
| ICGx1 L | SS_150C | ICGx1_ASAP7_75t_L | 24 | 98305.7 | – | – | 18.7 | 17.0 |
| ICGx1 L | SS_150C | ICGx1_SF_ASAP7_75t_L | 28 | 56604.3 | – | – | 59.9 | 26.8 |
| ICGx1 L | SS_150C | ICGx1_SD_ASAP7_75t_L | 28 | 68051.4 | – | – | 18.5 | 16.8 |
| ICGx1 L | SS_150C | ICGx1_SK_ASAP7_75t_L | 30 | 98105.4 | 40138.5 | none | 26.2 | 22.9 |
| ICGx1 R | FF_M40C | ICGx1_ASAP7_75t_R | 24 | 84.9 | – | – | 11.4 | 11.4 |
| ICGx1 R | FF_M40C | ICGx1_SF_ASAP7_75t_R | 28 | 83.4 | – | – | 31.8 | 17.9 |
| ICGx1 R | FF_M40C | ICGx1_SD_ASAP7_75t_R | 27 | 80.9 | – | – | 11.3 | 11.3 |
| ICGx1 R | FF_M40C | ICGx1_SK_ASAP7_75t_R | 30 | 93.0 | 32.7 | none | 15.4 | 14.8 |
| ICGx1 R | SS_125C | ICGx1_ASAP7_75t_R | 24 | 8367.7 | – | – | 24.1 | 21.5 |
| ICGx1 R | SS_125C | ICGx1_SF_ASAP7_75t_R | 28 | 4695.3 | – | – | 78.0 | 33.6 |
| ICGx1 R | SS_125C | ICGx1_SD_ASAP7_75t_R | 28 | 5704.7 | – | – | 23.8 | 21.2 |
| ICGx1 R | SS_125C | ICGx1_SK_ASAP7_75t_R | 30 | 8384.8 | 3459.1 | none | 34.1 | 30.0 |
| ICGx1 R | SS_150C | ICGx1_ASAP7_75t_R | 24 | 18483.7 | – | – | 24.1 | 21.4 |
| ICGx1 R | SS_150C | ICGx1_SF_ASAP7_75t_R | 28 | 10273.5 | – | – | 78.4 | 33.7 |
| ICGx1 R | SS_150C | ICGx1_SD_ASAP7_75t_R | 28 | 12524.8 | – | – | 23.8 | 21.2 |
| ICGx1 R | SS_150C | ICGx1_SK_ASAP7_75t_R | 30 | 18504.5 | 7694.8 | none | 34.1 | 30.0 |
| ICGx1 SL | FF_M40C | ICGx1_ASAP7_75t_SL | 24 | 1675.0 | – | – | 7.8 | 8.5 |
| ICGx1 SL | FF_M40C | ICGx1_SF_ASAP7_75t_SL | 28 | 1221.5 | – | – | 23.4 | 20.8 |
| ICGx1 SL | FF_M40C | ICGx1_SD_ASAP7_75t_SL | 27 | 1361.1 | – | – | 7.8 | 8.4 |
| ICGx1 SL | FF_M40C | ICGx1_SK_ASAP7_75t_SL | 30 | 1686.2 | 561.8 | none | 10.4 | 10.7 |
| ICGx1 SL | SS_125C | ICGx1_ASAP7_75t_SL | 24 | 279934.9 | – | – | 15.2 | 14.3 |
| ICGx1 SL | SS_125C | ICGx1_SF_ASAP7_75t_SL | 28 | 164944.1 | – | – | 47.5 | 22.7 |
| ICGx1 SL | SS_125C | ICGx1_SD_ASAP7_75t_SL | 28 | 196603.3 | – | – | 15.1 | 14.2 |
| ICGx1 SL | SS_125C | ICGx1_SK_ASAP7_75t_SL | 30 | 275383.7 | 102394.3 | none | 21.6 | 19.3 |
| ICGx1 SL | SS_150C | ICGx1_ASAP7_75t_SL | 24 | 490851.1 | – | – | 15.4 | 14.5 |
| ICGx1 SL | SS_150C | ICGx1_SF_ASAP7_75t_SL | 28 | 288309.9 | – | – | 48.3 | 23.0 |
| ICGx1 SL | SS_150C | ICGx1_SD_ASAP7_75t_SL | 28 | 344040.7 | – | – | 15.2 | 14.4 |
| ICGx1 SL | SS_150C | ICGx1_SK_ASAP7_75t_SL | 30 | 477560.4 | 184016.3 | none | 21.9 | 19.5 |

## Split choices (measured)

Off devices ranked by mean channel current while blocking (|Vds| > Vdd/2) over the original's states; the split footer takes them in order until half of the off current is covered (at most 4); the delay-aware split skips devices whose split alone adds more than 5 % delay.

| cell | corner | leakiest off devices (share) | split footer | single-split added delay | delay-aware split |
|---|---|---|---|---|---|
| DFFHQNx1 L | FF_M40C | MM24 13 %, MM25 9 %, MM23 9 %, MM20 9 %, MM5 6 %, MM22 6 % | MM24, MM25, MM23, MM20 | MM24 +70 %, MM25 +90 %, MM23 -0 %, MM20 +43 %, MM5 -0 %, MM22 +22 %, MM21 -1 %, MM14 +4 % | MM23, MM5, MM21, MM14 |
| DFFHQNx1 L | SS_125C | MM25 16 %, MM22 11 %, MM21 11 %, MM3 8 %, MM24 6 %, MM1 6 % | MM25, MM22, MM21, MM3 | MM25 +116 %, MM22 +24 %, MM21 -0 %, MM3 -0 %, MM24 +80 %, MM1 -1 %, MM7 +20 %, MM15 +5 % | MM21, MM3, MM1, MM15 |
| DFFHQNx1 L | SS_150C | MM25 17 %, MM22 11 %, MM21 11 %, MM3 8 %, MM1 6 %, MM24 6 % | MM25, MM22, MM21, MM3 | MM25 +117 %, MM22 +24 %, MM21 -0 %, MM3 -0 %, MM1 -1 %, MM24 +81 %, MM7 +20 %, MM15 +5 % | MM21, MM3, MM1, MM15 |
| DFFHQNx1 R | FF_M40C | MM12 31 %, MM24 9 %, MM25 8 %, MM23 6 %, MM20 6 %, MM22 4 % | MM12, MM24, MM25, MM23 | MM12 +14 %, MM24 +68 %, MM25 +89 %, MM23 -0 %, MM20 +39 %, MM22 +22 %, MM21 +0 %, MM5 -0 % | MM23, MM21, MM5 |
| DFFHQNx1 R | SS_125C | MM25 17 %, MM22 12 %, MM21 12 %, MM3 8 %, MM1 6 %, MM7 6 % | MM25, MM22, MM21, MM3 | MM25 +118 %, MM22 +26 %, MM21 +0 %, MM3 -0 %, MM1 -1 %, MM7 +21 %, MM15 +5 %, MM24 +80 % | MM21, MM3, MM1, MM15 |
| DFFHQNx1 R | SS_150C | MM25 18 %, MM22 12 %, MM21 12 %, MM3 9 %, MM1 6 %, MM15 6 % | MM25, MM22, MM21, MM3 | MM25 +119 %, MM22 +26 %, MM21 -0 %, MM3 -0 %, MM1 -1 %, MM15 +5 %, MM7 +21 %, MM24 +80 % | MM21, MM3, MM1, MM15 |
| DFFHQNx1 SL | FF_M40C | MM24 13 %, MM25 9 %, MM23 9 %, MM20 9 %, MM5 7 %, MM22 6 % | MM24, MM25, MM23, MM20 | MM24 +75 %, MM25 +90 %, MM23 -0 %, MM20 +48 %, MM5 -0 %, MM22 +21 %, MM21 -3 %, MM3 -0 % | MM23, MM5, MM21, MM3 |
| DFFHQNx1 SL | SS_125C | MM25 16 %, MM22 11 %, MM21 11 %, MM3 8 %, MM24 6 %, MM1 6 % | MM25, MM22, MM21, MM3 | MM25 +115 %, MM22 +22 %, MM21 -1 %, MM3 -0 %, MM24 +84 %, MM1 -0 %, MM7 +20 %, MM15 +5 % | MM21, MM3, MM1, MM15 |
| DFFHQNx1 SL | SS_150C | MM25 17 %, MM22 11 %, MM21 11 %, MM3 8 %, MM24 6 %, MM1 6 % | MM25, MM22, MM21, MM3 | MM25 +116 %, MM22 +22 %, MM21 -2 %, MM3 -0 %, MM24 +85 %, MM1 -0 %, MM7 +20 %, MM15 +5 % | MM21, MM3, MM1, MM15 |
| DHLx1 L | FF_M40C | MM24 16 %, MM0 14 %, MM25 11 %, MM13 10 %, MM2 7 %, MM4 7 % | MM24, MM0, MM25, MM13 | MM24 +92 %, MM0 +50 %, MM25 +110 %, MM13 +27 %, MM2 -0 %, MM4 +40 %, MM6 +2 %, MM5 +38 % | MM2, MM6 |
| DHLx1 L | SS_125C | MM25 20 %, MM13 17 %, MM1 9 %, MM12 9 %, MM24 7 %, MM7 7 % | MM25, MM13, MM1, MM12 | MM25 +141 %, MM13 +28 %, MM1 +55 %, MM12 -0 %, MM24 +107 %, MM7 +3 %, MM0 +39 %, MM3 +50 % | MM12, MM7 |
| DHLx1 L | SS_150C | MM25 20 %, MM13 18 %, MM1 9 %, MM12 9 %, MM24 7 %, MM7 7 % | MM25, MM13, MM1, MM12 | MM25 +141 %, MM13 +28 %, MM1 +55 %, MM12 -1 %, MM24 +107 %, MM7 +3 %, MM3 +51 %, MM0 +39 % | MM12, MM7 |
| DHLx1 R | FF_M40C | MM24 16 %, MM0 13 %, MM25 13 %, MM13 11 %, MM4 7 %, MM2 7 % | MM24, MM0, MM25, MM13 | MM24 +90 %, MM0 +45 %, MM25 +110 %, MM13 +28 %, MM4 +39 %, MM2 -0 %, MM12 +0 %, MM1 +48 % | MM2, MM12 |
| DHLx1 R | SS_125C | MM25 21 %, MM13 18 %, MM1 10 %, MM12 9 %, MM7 7 %, MM3 7 % | MM25, MM13, MM1, MM12 | MM25 +143 %, MM13 +31 %, MM1 +57 %, MM12 +0 %, MM7 +3 %, MM3 +55 %, MM24 +110 %, MM0 +39 % | MM12, MM7 |
| DHLx1 R | SS_150C | MM25 21 %, MM13 19 %, MM1 10 %, MM12 9 %, MM7 7 %, MM3 7 % | MM25, MM13, MM1, MM12 | MM25 +144 %, MM13 +31 %, MM1 +58 %, MM12 +0 %, MM7 +3 %, MM3 +55 %, MM24 +110 %, MM0 +39 % | MM12, MM7 |
| DHLx1 SL | FF_M40C | MM24 16 %, MM0 14 %, MM25 11 %, MM13 10 %, MM2 7 %, MM4 7 % | MM24, MM0, MM25, MM13 | MM24 +96 %, MM0 +54 %, MM25 +109 %, MM13 +26 %, MM2 -0 %, MM4 +42 %, MM6 +2 %, MM5 +38 % | MM2, MM6 |
| DHLx1 SL | SS_125C | MM25 20 %, MM13 17 %, MM1 9 %, MM12 9 %, MM24 8 %, MM0 7 % | MM25, MM13, MM1, MM12 | MM25 +138 %, MM13 +27 %, MM1 +53 %, MM12 -2 %, MM24 +108 %, MM0 +42 %, MM7 +3 %, MM3 +47 % | MM12, MM7 |
| DHLx1 SL | SS_150C | MM25 20 %, MM13 17 %, MM1 9 %, MM12 9 %, MM24 7 %, MM7 7 % | MM25, MM13, MM1, MM12 | MM25 +139 %, MM13 +27 %, MM1 +54 %, MM12 -3 %, MM24 +108 %, MM7 +3 %, MM0 +42 %, MM3 +48 % | MM12, MM7 |
| ICGx1 L | FF_M40C | MM25 9 %, MM21 9 %, MM24 7 %, MM20 7 %, MM12 6 %, MM14 6 % | MM25, MM21, MM24, MM20 | MM25 +188 %, MM21 +0 %, MM24 +139 %, MM20 +0 %, MM12 +14 %, MM14 +14 %, MM0 -1 %, MM16 +65 % | MM21, MM20, MM0 |
| ICGx1 L | SS_125C | MM25 15 %, MM21 15 %, MM0 10 %, MM16 10 %, MM1 6 %, MM26 5 % | MM25, MM21, MM0, MM16 | MM25 +221 %, MM21 +0 %, MM0 -1 %, MM16 +60 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |
| ICGx1 L | SS_150C | MM25 16 %, MM21 15 %, MM0 10 %, MM16 10 %, MM1 7 %, MM26 5 % | MM25, MM21, MM0, MM16 | MM25 +222 %, MM21 +0 %, MM0 -1 %, MM16 +61 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |
| ICGx1 R | FF_M40C | MM25 10 %, MM21 10 %, MM0 7 %, MM16 7 %, MM24 6 %, MM20 6 % | MM25, MM21, MM0, MM16 | MM25 +180 %, MM21 +0 %, MM0 -1 %, MM16 +60 %, MM24 +137 %, MM20 -0 %, MM13 +16 %, MM12 +12 % | MM21, MM0, MM20 |
| ICGx1 R | SS_125C | MM25 16 %, MM21 16 %, MM0 11 %, MM16 11 %, MM1 7 %, MM26 6 % | MM25, MM21, MM0, MM16 | MM25 +224 %, MM21 -0 %, MM0 -1 %, MM16 +61 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |
| ICGx1 R | SS_150C | MM25 16 %, MM21 16 %, MM0 11 %, MM16 11 %, MM1 7 %, MM26 6 % | MM25, MM21, MM0, MM16 | MM25 +225 %, MM21 -0 %, MM0 -1 %, MM16 +62 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |
| ICGx1 SL | FF_M40C | MM25 9 %, MM21 9 %, MM24 6 %, MM20 6 %, MM12 6 %, MM14 6 % | MM25, MM21, MM24, MM20 | MM25 +189 %, MM21 +0 %, MM24 +140 %, MM20 +0 %, MM12 +16 %, MM14 +16 %, MM0 -1 %, MM16 +69 % | MM21, MM20, MM0 |
| ICGx1 SL | SS_125C | MM25 15 %, MM21 15 %, MM0 10 %, MM16 10 %, MM1 6 %, MM26 5 % | MM25, MM21, MM0, MM16 | MM25 +219 %, MM21 +0 %, MM0 -1 %, MM16 +61 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |
| ICGx1 SL | SS_150C | MM25 15 %, MM21 15 %, MM0 10 %, MM16 10 %, MM1 6 %, MM26 5 % | MM25, MM21, MM0, MM16 | MM25 +221 %, MM21 +0 %, MM0 -1 %, MM16 +62 %, MM1 -0 %, MM26 +0 %, MM7 +0 %, MM18 +0 % | MM21, MM0, MM1, MM26 |

## Sleep mode of the sleepy keeper

Virtual rails at the end of the sleep window (V above VSS), outputs asleep, and retention (outputs after wake-up).

| cell | corner | state | sleep pW | vddv | vssv | output asleep | retained | window µs |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 L | FF_M40C | CLK=0 D=0 SLEEP=1 QN=0 | 61.8 | 0.637 | 0.125 | QN 0.126 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=0 D=0 SLEEP=1 QN=1 | 68.3 | 0.635 | 0.125 | QN 0.636 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=0 D=1 SLEEP=1 QN=0 | 47.7 | 0.641 | 0.122 | QN 0.123 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=0 D=1 SLEEP=1 QN=1 | 65.4 | 0.635 | 0.130 | QN 0.637 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=1 D=0 SLEEP=1 QN=0 | 48.3 | 0.641 | 0.128 | QN 0.129 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=1 D=0 SLEEP=1 QN=1 | 67.4 | 0.635 | 0.128 | QN 0.636 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=1 D=1 SLEEP=1 QN=0 | 41.5 | 0.644 | 0.124 | QN 0.125 | yes | 100 |
| DFFHQNx1 L | FF_M40C | CLK=1 D=1 SLEEP=1 QN=1 | 77.4 | 0.632 | 0.134 | QN 0.634 | yes | 100 |
| DFFHQNx1 L | SS_125C | CLK=0 D=0 SLEEP=1 QN=0 | 26771.1 | 0.449 | 0.145 | QN 0.145 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=0 D=0 SLEEP=1 QN=1 | 17800.2 | 0.465 | 0.130 | QN 0.465 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=0 D=1 SLEEP=1 QN=0 | 21976.0 | 0.457 | 0.138 | QN 0.138 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=0 D=1 SLEEP=1 QN=1 | 20720.1 | 0.459 | 0.136 | QN 0.459 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=1 D=0 SLEEP=1 QN=0 | 27662.4 | 0.448 | 0.146 | QN 0.147 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=1 D=0 SLEEP=1 QN=1 | 13447.1 | 0.476 | 0.119 | QN 0.476 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=1 D=1 SLEEP=1 QN=0 | 19478.6 | 0.461 | 0.133 | QN 0.133 | yes | 10 |
| DFFHQNx1 L | SS_125C | CLK=1 D=1 SLEEP=1 QN=1 | 16689.4 | 0.468 | 0.128 | QN 0.468 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=0 D=0 SLEEP=1 QN=0 | 54015.1 | 0.439 | 0.152 | QN 0.152 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=0 D=0 SLEEP=1 QN=1 | 35389.5 | 0.458 | 0.134 | QN 0.457 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=0 D=1 SLEEP=1 QN=0 | 44296.7 | 0.448 | 0.143 | QN 0.144 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=0 D=1 SLEEP=1 QN=1 | 41059.9 | 0.451 | 0.140 | QN 0.451 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=1 D=0 SLEEP=1 QN=0 | 55502.0 | 0.438 | 0.153 | QN 0.153 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=1 D=0 SLEEP=1 QN=1 | 26207.9 | 0.471 | 0.122 | QN 0.471 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=1 D=1 SLEEP=1 QN=0 | 38999.9 | 0.453 | 0.138 | QN 0.138 | yes | 10 |
| DFFHQNx1 L | SS_150C | CLK=1 D=1 SLEEP=1 QN=1 | 32256.9 | 0.462 | 0.130 | QN 0.461 | yes | 10 |
| DFFHQNx1 R | FF_M40C | CLK=0 D=0 SLEEP=1 QN=0 | 25.8 | 0.555 | 0.103 | QN 0.106 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=0 D=0 SLEEP=1 QN=1 | 31.8 | 0.556 | 0.099 | QN 0.564 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=0 D=1 SLEEP=1 QN=0 | 20.7 | 0.555 | 0.102 | QN 0.106 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=0 D=1 SLEEP=1 QN=1 | 27.2 | 0.559 | 0.105 | QN 0.566 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=1 D=0 SLEEP=1 QN=0 | 15.3 | 0.561 | 0.108 | QN 0.111 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=1 D=0 SLEEP=1 QN=1 | 30.1 | 0.556 | 0.105 | QN 0.564 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=1 D=1 SLEEP=1 QN=0 | 14.5 | 0.553 | 0.107 | QN 0.111 | yes | 1000 |
| DFFHQNx1 R | FF_M40C | CLK=1 D=1 SLEEP=1 QN=1 | 29.6 | 0.555 | 0.113 | QN 0.564 | yes | 1000 |
| DFFHQNx1 R | SS_125C | CLK=0 D=0 SLEEP=1 QN=0 | 4723.6 | 0.432 | 0.121 | QN 0.121 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=0 D=0 SLEEP=1 QN=1 | 3078.8 | 0.450 | 0.106 | QN 0.450 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=0 D=1 SLEEP=1 QN=0 | 3891.0 | 0.440 | 0.114 | QN 0.114 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=0 D=1 SLEEP=1 QN=1 | 3519.6 | 0.444 | 0.111 | QN 0.444 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=1 D=0 SLEEP=1 QN=0 | 4838.2 | 0.431 | 0.122 | QN 0.122 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=1 D=0 SLEEP=1 QN=1 | 2198.0 | 0.466 | 0.093 | QN 0.466 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=1 D=1 SLEEP=1 QN=0 | 3384.6 | 0.446 | 0.109 | QN 0.109 | yes | 10 |
| DFFHQNx1 R | SS_125C | CLK=1 D=1 SLEEP=1 QN=1 | 2643.3 | 0.457 | 0.100 | QN 0.457 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=0 D=0 SLEEP=1 QN=0 | 10618.9 | 0.423 | 0.126 | QN 0.126 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=0 D=0 SLEEP=1 QN=1 | 6845.1 | 0.443 | 0.109 | QN 0.443 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=0 D=1 SLEEP=1 QN=0 | 8756.7 | 0.431 | 0.119 | QN 0.119 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=0 D=1 SLEEP=1 QN=1 | 7808.9 | 0.437 | 0.114 | QN 0.437 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=1 D=0 SLEEP=1 QN=0 | 10846.5 | 0.422 | 0.127 | QN 0.127 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=1 D=0 SLEEP=1 QN=1 | 4798.7 | 0.462 | 0.095 | QN 0.462 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=1 D=1 SLEEP=1 QN=0 | 7575.4 | 0.438 | 0.113 | QN 0.113 | yes | 10 |
| DFFHQNx1 R | SS_150C | CLK=1 D=1 SLEEP=1 QN=1 | 5721.9 | 0.453 | 0.102 | QN 0.453 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=0 D=0 SLEEP=1 QN=0 | 502.7 | 0.596 | 0.181 | QN 0.181 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=0 D=0 SLEEP=1 QN=1 | 500.7 | 0.596 | 0.181 | QN 0.596 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=0 D=1 SLEEP=1 QN=0 | 406.7 | 0.600 | 0.177 | QN 0.177 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=0 D=1 SLEEP=1 QN=1 | 614.1 | 0.592 | 0.185 | QN 0.592 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=1 D=0 SLEEP=1 QN=0 | 556.8 | 0.594 | 0.184 | QN 0.184 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=1 D=0 SLEEP=1 QN=1 | 577.6 | 0.593 | 0.184 | QN 0.593 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=1 D=1 SLEEP=1 QN=0 | 448.2 | 0.598 | 0.179 | QN 0.179 | yes | 10 |
| DFFHQNx1 SL | FF_M40C | CLK=1 D=1 SLEEP=1 QN=1 | 782.1 | 0.587 | 0.190 | QN 0.587 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=0 D=0 SLEEP=1 QN=0 | 137162.6 | 0.387 | 0.210 | QN 0.211 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=0 D=0 SLEEP=1 QN=1 | 89456.7 | 0.404 | 0.192 | QN 0.403 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=0 D=1 SLEEP=1 QN=0 | 110018.8 | 0.396 | 0.201 | QN 0.201 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=0 D=1 SLEEP=1 QN=1 | 105675.1 | 0.397 | 0.199 | QN 0.397 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=1 D=0 SLEEP=1 QN=0 | 140962.9 | 0.386 | 0.211 | QN 0.212 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=1 D=0 SLEEP=1 QN=1 | 68978.0 | 0.413 | 0.182 | QN 0.413 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=1 D=1 SLEEP=1 QN=0 | 98086.0 | 0.400 | 0.196 | QN 0.197 | yes | 10 |
| DFFHQNx1 SL | SS_125C | CLK=1 D=1 SLEEP=1 QN=1 | 87992.2 | 0.404 | 0.191 | QN 0.404 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=0 D=0 SLEEP=1 QN=0 | 251527.2 | 0.375 | 0.221 | QN 0.225 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=0 D=0 SLEEP=1 QN=1 | 159141.2 | 0.395 | 0.199 | QN 0.394 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=0 D=1 SLEEP=1 QN=0 | 197622.8 | 0.385 | 0.209 | QN 0.211 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=0 D=1 SLEEP=1 QN=1 | 188718.6 | 0.387 | 0.207 | QN 0.386 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=1 D=0 SLEEP=1 QN=0 | 262681.7 | 0.373 | 0.224 | QN 0.227 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=1 D=0 SLEEP=1 QN=1 | 120944.8 | 0.406 | 0.186 | QN 0.405 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=1 D=1 SLEEP=1 QN=0 | 175592.4 | 0.390 | 0.204 | QN 0.205 | yes | 10 |
| DFFHQNx1 SL | SS_150C | CLK=1 D=1 SLEEP=1 QN=1 | 154843.5 | 0.396 | 0.198 | QN 0.395 | yes | 10 |
| DHLx1 L | FF_M40C | CLK=0 D=0 SLEEP=1 Q=0 | 43.6 | 0.643 | 0.116 | Q 0.117 | yes | 100 |
| DHLx1 L | FF_M40C | CLK=0 D=0 SLEEP=1 Q=1 | 55.2 | 0.639 | 0.126 | Q 0.640 | yes | 100 |
| DHLx1 L | FF_M40C | CLK=0 D=1 SLEEP=1 Q=0 | 53.8 | 0.639 | 0.127 | Q 0.127 | yes | 100 |
| DHLx1 L | FF_M40C | CLK=0 D=1 SLEEP=1 Q=1 | 48.6 | 0.641 | 0.122 | Q 0.643 | yes | 100 |
| DHLx1 L | FF_M40C | CLK=1 D=0 SLEEP=1 Q=0 | 45.1 | 0.643 | 0.119 | Q 0.119 | yes | 100 |
| DHLx1 L | FF_M40C | CLK=1 D=1 SLEEP=1 Q=1 | 48.4 | 0.641 | 0.124 | Q 0.643 | yes | 100 |
| DHLx1 L | SS_125C | CLK=0 D=0 SLEEP=1 Q=0 | 19647.7 | 0.461 | 0.134 | Q 0.134 | yes | 10 |
| DHLx1 L | SS_125C | CLK=0 D=0 SLEEP=1 Q=1 | 22809.5 | 0.455 | 0.139 | Q 0.455 | yes | 10 |
| DHLx1 L | SS_125C | CLK=0 D=1 SLEEP=1 Q=0 | 22926.7 | 0.455 | 0.139 | Q 0.140 | yes | 10 |
| DHLx1 L | SS_125C | CLK=0 D=1 SLEEP=1 Q=1 | 14485.4 | 0.473 | 0.122 | Q 0.473 | yes | 10 |
| DHLx1 L | SS_125C | CLK=1 D=0 SLEEP=1 Q=0 | 15665.7 | 0.470 | 0.125 | Q 0.125 | yes | 10 |
| DHLx1 L | SS_125C | CLK=1 D=1 SLEEP=1 Q=1 | 9508.9 | 0.491 | 0.106 | Q 0.491 | yes | 10 |
| DHLx1 L | SS_150C | CLK=0 D=0 SLEEP=1 Q=0 | 39723.5 | 0.453 | 0.139 | Q 0.139 | yes | 10 |
| DHLx1 L | SS_150C | CLK=0 D=0 SLEEP=1 Q=1 | 45653.8 | 0.447 | 0.145 | Q 0.446 | yes | 10 |
| DHLx1 L | SS_150C | CLK=0 D=1 SLEEP=1 Q=0 | 46021.6 | 0.446 | 0.145 | Q 0.145 | yes | 10 |
| DHLx1 L | SS_150C | CLK=0 D=1 SLEEP=1 Q=1 | 28784.5 | 0.467 | 0.125 | Q 0.467 | yes | 10 |
| DHLx1 L | SS_150C | CLK=1 D=0 SLEEP=1 Q=0 | 31403.9 | 0.463 | 0.129 | Q 0.129 | yes | 10 |
| DHLx1 L | SS_150C | CLK=1 D=1 SLEEP=1 Q=1 | 18437.7 | 0.488 | 0.107 | Q 0.488 | yes | 10 |
| DHLx1 R | FF_M40C | CLK=0 D=0 SLEEP=1 Q=0 | 21.1 | 0.557 | 0.094 | Q 0.097 | yes | 1000 |
| DHLx1 R | FF_M40C | CLK=0 D=0 SLEEP=1 Q=1 | 22.3 | 0.564 | 0.098 | Q 0.571 | yes | 1000 |
| DHLx1 R | FF_M40C | CLK=0 D=1 SLEEP=1 Q=0 | 20.6 | 0.550 | 0.103 | Q 0.106 | yes | 1000 |
| DHLx1 R | FF_M40C | CLK=0 D=1 SLEEP=1 Q=1 | 21.5 | 0.563 | 0.101 | Q 0.571 | yes | 1000 |
| DHLx1 R | FF_M40C | CLK=1 D=0 SLEEP=1 Q=0 | 19.2 | 0.557 | 0.103 | Q 0.106 | yes | 1000 |
| DHLx1 R | FF_M40C | CLK=1 D=1 SLEEP=1 Q=1 | 19.8 | 0.563 | 0.106 | Q 0.572 | yes | 1000 |
| DHLx1 R | SS_125C | CLK=0 D=0 SLEEP=1 Q=0 | 3528.8 | 0.444 | 0.111 | Q 0.111 | yes | 10 |
| DHLx1 R | SS_125C | CLK=0 D=0 SLEEP=1 Q=1 | 3964.8 | 0.439 | 0.115 | Q 0.439 | yes | 10 |
| DHLx1 R | SS_125C | CLK=0 D=1 SLEEP=1 Q=0 | 3973.3 | 0.439 | 0.115 | Q 0.115 | yes | 10 |
| DHLx1 R | SS_125C | CLK=0 D=1 SLEEP=1 Q=1 | 2494.5 | 0.460 | 0.098 | Q 0.460 | yes | 10 |
| DHLx1 R | SS_125C | CLK=1 D=0 SLEEP=1 Q=0 | 2768.2 | 0.455 | 0.102 | Q 0.102 | yes | 10 |
| DHLx1 R | SS_125C | CLK=1 D=1 SLEEP=1 Q=1 | 1525.5 | 0.488 | 0.080 | Q 0.488 | yes | 10 |
| DHLx1 R | SS_150C | CLK=0 D=0 SLEEP=1 Q=0 | 7957.8 | 0.436 | 0.115 | Q 0.115 | yes | 10 |
| DHLx1 R | SS_150C | CLK=0 D=0 SLEEP=1 Q=1 | 8863.7 | 0.431 | 0.119 | Q 0.431 | yes | 10 |
| DHLx1 R | SS_150C | CLK=0 D=1 SLEEP=1 Q=0 | 8890.3 | 0.431 | 0.119 | Q 0.120 | yes | 10 |
| DHLx1 R | SS_150C | CLK=0 D=1 SLEEP=1 Q=1 | 5547.3 | 0.454 | 0.101 | Q 0.454 | yes | 10 |
| DHLx1 R | SS_150C | CLK=1 D=0 SLEEP=1 Q=0 | 6204.0 | 0.448 | 0.105 | Q 0.106 | yes | 10 |
| DHLx1 R | SS_150C | CLK=1 D=1 SLEEP=1 Q=1 | 3329.1 | 0.487 | 0.081 | Q 0.487 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=0 D=0 SLEEP=1 Q=0 | 326.0 | 0.605 | 0.172 | Q 0.172 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=0 D=0 SLEEP=1 Q=1 | 532.9 | 0.595 | 0.183 | Q 0.595 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=0 D=1 SLEEP=1 Q=0 | 531.1 | 0.595 | 0.183 | Q 0.183 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=0 D=1 SLEEP=1 Q=1 | 423.7 | 0.599 | 0.178 | Q 0.599 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=1 D=0 SLEEP=1 Q=0 | 352.3 | 0.603 | 0.174 | Q 0.174 | yes | 10 |
| DHLx1 SL | FF_M40C | CLK=1 D=1 SLEEP=1 Q=1 | 464.6 | 0.598 | 0.180 | Q 0.598 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=0 D=0 SLEEP=1 Q=0 | 97290.9 | 0.401 | 0.195 | Q 0.196 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=0 D=0 SLEEP=1 Q=1 | 118327.4 | 0.393 | 0.204 | Q 0.392 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=0 D=1 SLEEP=1 Q=0 | 120252.4 | 0.392 | 0.204 | Q 0.205 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=0 D=1 SLEEP=1 Q=1 | 72291.7 | 0.412 | 0.183 | Q 0.411 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=1 D=0 SLEEP=1 Q=0 | 76964.2 | 0.409 | 0.186 | Q 0.187 | yes | 10 |
| DHLx1 SL | SS_125C | CLK=1 D=1 SLEEP=1 Q=1 | 47303.8 | 0.428 | 0.167 | Q 0.427 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=0 D=0 SLEEP=1 Q=0 | 174896.4 | 0.391 | 0.203 | Q 0.205 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=0 D=0 SLEEP=1 Q=1 | 225246.4 | 0.380 | 0.216 | Q 0.378 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=0 D=1 SLEEP=1 Q=0 | 224071.1 | 0.380 | 0.216 | Q 0.219 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=0 D=1 SLEEP=1 Q=1 | 128382.3 | 0.404 | 0.189 | Q 0.403 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=1 D=0 SLEEP=1 Q=0 | 136788.8 | 0.401 | 0.192 | Q 0.193 | yes | 10 |
| DHLx1 SL | SS_150C | CLK=1 D=1 SLEEP=1 Q=1 | 81441.2 | 0.422 | 0.169 | Q 0.422 | yes | 10 |
| ICGx1 L | FF_M40C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 83.3 | 0.631 | 0.118 | GCLK 0.119 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 77.7 | 0.632 | 0.121 | GCLK 0.121 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 78.0 | 0.632 | 0.121 | GCLK 0.121 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 77.6 | 0.632 | 0.121 | GCLK 0.122 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 80.2 | 0.631 | 0.131 | GCLK 0.132 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 82.3 | 0.631 | 0.133 | GCLK 0.632 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 63.1 | 0.636 | 0.132 | GCLK 0.133 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 58.5 | 0.638 | 0.130 | GCLK 0.639 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 63.5 | 0.636 | 0.132 | GCLK 0.133 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 58.8 | 0.638 | 0.130 | GCLK 0.639 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 63.0 | 0.636 | 0.132 | GCLK 0.133 | yes | 100 |
| ICGx1 L | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 58.4 | 0.638 | 0.130 | GCLK 0.639 | yes | 100 |
| ICGx1 L | SS_125C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 21099.5 | 0.459 | 0.136 | GCLK 0.136 | yes | 10 |
| ICGx1 L | SS_125C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 16441.7 | 0.469 | 0.127 | GCLK 0.127 | yes | 10 |
| ICGx1 L | SS_125C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 16442.9 | 0.469 | 0.127 | GCLK 0.127 | yes | 10 |
| ICGx1 L | SS_125C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 16410.5 | 0.469 | 0.127 | GCLK 0.127 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 20695.2 | 0.460 | 0.135 | GCLK 0.135 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 23647.6 | 0.455 | 0.140 | GCLK 0.455 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 20641.6 | 0.460 | 0.135 | GCLK 0.135 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 21778.9 | 0.458 | 0.137 | GCLK 0.458 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 20642.8 | 0.460 | 0.135 | GCLK 0.135 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 21780.2 | 0.458 | 0.137 | GCLK 0.458 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 20617.8 | 0.460 | 0.135 | GCLK 0.135 | yes | 10 |
| ICGx1 L | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 21756.7 | 0.458 | 0.137 | GCLK 0.458 | yes | 10 |
| ICGx1 L | SS_150C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 42625.9 | 0.451 | 0.141 | GCLK 0.142 | yes | 10 |
| ICGx1 L | SS_150C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 32881.0 | 0.462 | 0.131 | GCLK 0.131 | yes | 10 |
| ICGx1 L | SS_150C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 32882.4 | 0.462 | 0.131 | GCLK 0.131 | yes | 10 |
| ICGx1 L | SS_150C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 32812.6 | 0.462 | 0.131 | GCLK 0.131 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 40853.7 | 0.452 | 0.140 | GCLK 0.140 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 47038.3 | 0.446 | 0.146 | GCLK 0.446 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 40753.9 | 0.453 | 0.140 | GCLK 0.140 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 43468.3 | 0.450 | 0.142 | GCLK 0.450 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 40755.3 | 0.453 | 0.140 | GCLK 0.140 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 43469.6 | 0.450 | 0.142 | GCLK 0.450 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 40701.4 | 0.453 | 0.140 | GCLK 0.140 | yes | 10 |
| ICGx1 L | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 43419.9 | 0.450 | 0.142 | GCLK 0.450 | yes | 10 |
| ICGx1 R | FF_M40C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 50.9 | 0.548 | 0.099 | GCLK 0.102 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 43.6 | 0.549 | 0.102 | GCLK 0.105 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 44.0 | 0.551 | 0.103 | GCLK 0.105 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 43.7 | 0.550 | 0.106 | GCLK 0.108 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 36.2 | 0.548 | 0.111 | GCLK 0.114 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 36.2 | 0.553 | 0.117 | GCLK 0.562 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 22.8 | 0.552 | 0.114 | GCLK 0.117 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 22.8 | 0.560 | 0.118 | GCLK 0.570 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 23.2 | 0.556 | 0.115 | GCLK 0.118 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 23.0 | 0.562 | 0.119 | GCLK 0.571 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 22.8 | 0.552 | 0.116 | GCLK 0.119 | yes | 1000 |
| ICGx1 R | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 22.7 | 0.560 | 0.120 | GCLK 0.570 | yes | 1000 |
| ICGx1 R | SS_125C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 3814.2 | 0.442 | 0.113 | GCLK 0.113 | yes | 10 |
| ICGx1 R | SS_125C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 2915.1 | 0.455 | 0.104 | GCLK 0.104 | yes | 10 |
| ICGx1 R | SS_125C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 2916.0 | 0.455 | 0.104 | GCLK 0.104 | yes | 10 |
| ICGx1 R | SS_125C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 2911.5 | 0.455 | 0.103 | GCLK 0.104 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 3481.7 | 0.447 | 0.110 | GCLK 0.110 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 3984.5 | 0.440 | 0.115 | GCLK 0.440 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 3455.7 | 0.447 | 0.110 | GCLK 0.110 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 3707.6 | 0.444 | 0.112 | GCLK 0.444 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 3456.5 | 0.447 | 0.110 | GCLK 0.110 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 3708.5 | 0.444 | 0.112 | GCLK 0.444 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 3452.8 | 0.447 | 0.110 | GCLK 0.110 | yes | 10 |
| ICGx1 R | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 3705.1 | 0.444 | 0.112 | GCLK 0.444 | yes | 10 |
| ICGx1 R | SS_150C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 8590.9 | 0.434 | 0.118 | GCLK 0.118 | yes | 10 |
| ICGx1 R | SS_150C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 6511.1 | 0.449 | 0.107 | GCLK 0.107 | yes | 10 |
| ICGx1 R | SS_150C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 6512.0 | 0.449 | 0.107 | GCLK 0.107 | yes | 10 |
| ICGx1 R | SS_150C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 6502.0 | 0.449 | 0.107 | GCLK 0.107 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 7691.7 | 0.440 | 0.114 | GCLK 0.114 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 8836.5 | 0.433 | 0.119 | GCLK 0.433 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 7639.6 | 0.440 | 0.113 | GCLK 0.113 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 8262.3 | 0.436 | 0.116 | GCLK 0.436 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 7640.4 | 0.440 | 0.113 | GCLK 0.113 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 8263.3 | 0.436 | 0.116 | GCLK 0.436 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 7632.3 | 0.440 | 0.113 | GCLK 0.113 | yes | 10 |
| ICGx1 R | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 8255.9 | 0.436 | 0.116 | GCLK 0.436 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 371.7 | 0.602 | 0.173 | GCLK 0.173 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 413.1 | 0.600 | 0.176 | GCLK 0.176 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 413.7 | 0.600 | 0.176 | GCLK 0.176 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 413.1 | 0.600 | 0.176 | GCLK 0.176 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 678.0 | 0.590 | 0.187 | GCLK 0.187 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 714.6 | 0.589 | 0.188 | GCLK 0.589 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 665.9 | 0.590 | 0.187 | GCLK 0.187 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 579.5 | 0.593 | 0.185 | GCLK 0.593 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 666.5 | 0.590 | 0.187 | GCLK 0.187 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 580.0 | 0.593 | 0.185 | GCLK 0.593 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 665.9 | 0.590 | 0.187 | GCLK 0.187 | yes | 10 |
| ICGx1 SL | FF_M40C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 579.4 | 0.593 | 0.185 | GCLK 0.593 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 103268.0 | 0.398 | 0.198 | GCLK 0.199 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 79987.8 | 0.408 | 0.187 | GCLK 0.188 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 79989.7 | 0.408 | 0.187 | GCLK 0.188 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 79959.7 | 0.408 | 0.187 | GCLK 0.188 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 105163.2 | 0.398 | 0.199 | GCLK 0.199 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 125557.3 | 0.391 | 0.206 | GCLK 0.390 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 105136.0 | 0.398 | 0.199 | GCLK 0.199 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 113144.5 | 0.395 | 0.202 | GCLK 0.394 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 105137.9 | 0.398 | 0.199 | GCLK 0.199 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 113146.2 | 0.395 | 0.202 | GCLK 0.394 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 105115.6 | 0.398 | 0.199 | GCLK 0.199 | yes | 10 |
| ICGx1 SL | SS_125C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 113125.3 | 0.395 | 0.202 | GCLK 0.394 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=0 ENA=0 SE=0 SLEEP=1 GCLK=0 | 184746.8 | 0.389 | 0.206 | GCLK 0.208 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=0 ENA=0 SE=1 SLEEP=1 GCLK=0 | 141811.4 | 0.400 | 0.194 | GCLK 0.195 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=0 ENA=1 SE=0 SLEEP=1 GCLK=0 | 141813.4 | 0.400 | 0.194 | GCLK 0.195 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=0 ENA=1 SE=1 SLEEP=1 GCLK=0 | 141751.9 | 0.400 | 0.194 | GCLK 0.195 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=0 | 186348.0 | 0.388 | 0.206 | GCLK 0.208 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=0 SE=0 SLEEP=1 GCLK=1 | 233251.0 | 0.379 | 0.218 | GCLK 0.377 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=0 | 186397.1 | 0.388 | 0.206 | GCLK 0.208 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=0 SE=1 SLEEP=1 GCLK=1 | 206453.5 | 0.384 | 0.211 | GCLK 0.383 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=0 | 186399.1 | 0.388 | 0.206 | GCLK 0.208 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=1 SE=0 SLEEP=1 GCLK=1 | 206455.6 | 0.384 | 0.211 | GCLK 0.383 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=0 | 186354.3 | 0.388 | 0.206 | GCLK 0.208 | yes | 10 |
| ICGx1 SL | SS_150C | CLK=1 ENA=1 SE=1 SLEEP=1 GCLK=1 | 206414.1 | 0.384 | 0.211 | GCLK 0.383 | yes | 10 |

## Own solver against ngspice

The same states through the own MNA solver (src/solver; `variant::native`): device tables per family and corner (the sleepy keeper's SRAM or R sleep devices with their own tables beside the cell's flavour), power-up, the state's switching sequence, then a hold until the solver's settle criterion (at least 1 ms, then three quiet steps; not settled in 1 s: a failure). Asleep: SLEEP rises after the sequence, and each output must sit on its state's side of the virtual rails' midpoint. Error: native VDD current / ngspice's − 1; ngspice is the settled operating point (active) or the time-averaged sleep current (asleep). 125 C lies between the tables' temperatures (quadratic in 1/T); 150 and −40 C are table temperatures.

| cell | variant | mode | states | median abs error | worst | longest settle (s) |
|---|---|---|---|---|---|---|
| DFFHQNx1 | original | active | 72 | 0.022 % | +1.019 % | 5.77e-6 |
| DFFHQNx1 | split footer | active | 72 | 0.018 % | +1.784 % | 1.34e-5 |
| DFFHQNx1 | split footer, delay-aware | active | 72 | 0.018 % | +0.933 % | 9.28e-6 |
| DFFHQNx1 | sleepy keeper | active | 72 | 0.026 % | +1.198 % | 5.55e-6 |
| DFFHQNx1 | sleepy keeper | asleep | 72 | 0.025 % | -1.167 % | 1.36e-4 |
| DHLx1 | original | active | 54 | 0.026 % | -0.230 % | 6.30e-6 |
| DHLx1 | split footer | active | 54 | 0.019 % | +0.681 % | 1.03e-5 |
| DHLx1 | split footer, delay-aware | active | 54 | 0.024 % | -0.229 % | 6.35e-6 |
| DHLx1 | sleepy keeper | active | 54 | 0.027 % | -0.323 % | 5.29e-6 |
| DHLx1 | sleepy keeper | asleep | 54 | 0.026 % | -1.327 % | 1.57e-4 |
| ICGx1 | original | active | 108 | 0.028 % | -0.239 % | 5.25e-6 |
| ICGx1 | split footer | active | 108 | 0.018 % | +1.121 % | 5.69e-6 |
| ICGx1 | split footer, delay-aware | active | 108 | 0.021 % | +0.891 % | 4.59e-6 |
| ICGx1 | sleepy keeper | active | 108 | 0.025 % | -0.822 % | 5.44e-6 |
| ICGx1 | sleepy keeper | asleep | 108 | 0.023 % | -0.973 % | 9.54e-5 |

All: 1170 states, median |error| 0.022 %, worst +1.784 %, 10 beyond 1 %, 0 failed.

```
        < -5 % |    0 
    -5 .. -1 % |    4 #
  -1 .. -0.3 % |   27 ##
-0.3 .. -0.1 % |  142 ########
 -0.1 .. 0.1 % |  956 ##################################################
  0.1 .. 0.3 % |   12 #
    0.3 .. 1 % |   23 ##
      1 .. 5 % |    6 #
         ≥ 5 % |    0 
```

Largest errors:

| state | error |
|---|---|
| DFFHQNx1_SF_ASAP7_75t_R FF_M40C CLK=1 D=1 QN=0 active | +1.784 % |
| DFFHQNx1_SF_ASAP7_75t_R FF_M40C CLK=1 D=0 QN=0 active | +1.747 % |
| DHLx1_SK_ASAP7_75t_R FF_M40C CLK=0 D=0 SLEEP=1 Q=0 asleep | -1.327 % |
| DFFHQNx1_SF_ASAP7_75t_R FF_M40C CLK=0 D=0 QN=1 active | +1.320 % |
| DFFHQNx1_SK_ASAP7_75t_R FF_M40C CLK=1 D=0 SLEEP=0 QN=0 active | +1.198 % |
| DFFHQNx1_SK_ASAP7_75t_R FF_M40C CLK=1 D=1 SLEEP=1 QN=0 asleep | -1.167 % |
| ICGx1_SF_ASAP7_75t_R FF_M40C CLK=1 ENA=1 SE=0 GCLK=0 active | +1.121 % |
| DFFHQNx1_SK_ASAP7_75t_R FF_M40C CLK=1 D=0 SLEEP=1 QN=0 asleep | -1.081 % |

## Reading

**What was built.** The variants are derived by code (`src/variant/transform.rs`) from the kit's
CDL cells; nothing is hand-edited. DFFHQNx1, DHLx1 and ICGx1, in R, L and SL, at SS 125 C, SS 150 C
and FF −40 C: 27 cell-corners, 81 variants.

- *Split footer*: the off devices are ranked by measurement. For each device, its channel current
  is taken in the states where it blocks the supply (|Vds| > Vdd/2): the current measured at its
  source terminal by the probe deck (`decks/cell_probe.sp`, a 0 V source on every device terminal)
  at each state's settled operating point of the original cell, averaged over the states. The
  devices are split in that order until half of the off current is covered (at most 4). A split
  device becomes two series devices with the same gate, model and length. An nfin = n device is
  split into ceil(n/2) + floor(n/2) fins: the paper's "two half-width devices" at equal total gate
  width, so the input load stays equal. A one-fin device becomes 1 + 1, because no half fin
  exists; its gate load doubles.
- *Delay-aware split*: the same ranking, but the 8 leakiest devices are first split one at a time
  and their CLK→output delay is measured. Only devices whose split alone adds ≤ 5 % delay are kept.
- *Sleepy keeper*: shared virtual rails `vddv` and `vssv` for the whole cell.
  - Sleep header: pmos, gate SLEEP. Sleep footer: nmos, gate !SLEEP (from a one-fin inverter on
    the real rails). Both have one fin more than the cell's widest device: 4 fins in DFFHQNx1 and
    DHLx1 (widest 3), 5 in ICGx1 (its 4-fin clock inverter MM16).
  - Keepers: a one-fin nmos from VDD to `vddv` with its gate on VDD, and a one-fin pmos from `vssv`
    to VSS with its gate on VSS. They are tied to the rails, not to a gate's output as in the
    single-gate sleepy keeper, because a flop has many stages on one pair of rails.
  - The sleep devices and keepers use the kit's next higher threshold. L and SL cells get R
    devices. R cells get the kit's `nmos_sram`/`pmos_sram`, the only flavour above R in the model
    cards. A probe measured their one-fin off current at SS 125 C and 0.63 V: 28 pA against
    313 pA for nmos_rvt, and 315 pA against 1060 pA for pmos_rvt.
- *ICGx1 fits*: all three variants apply unchanged; its states are the 12 of the Liberty flow. Its
  delay is CLK→GCLK with ENA = 1: ENA takes the data input's waveform, the rise and fall of the
  enabled clock pulse are measured, and the next, disabled pulse must leave GCLK low (checked).

**Split footer (leakage-first).**
- Leakage: active leakage falls to 0.52-0.62 of the original at SS 125/150 C (DFFHQNx1 0.58-0.62,
  DHLx1 0.52-0.56, ICGx1 0.56-0.59) and to 0.56-0.98 at FF −40 C.
- Delay: CLK→output delay grows by +107 % to +225 % (ICGx1 +178 to +225 %).
- Why: the leakiest off devices are on the clock-to-output path. They are the output driver (MM25
  or MM24, 3 fins, split 2 + 1) and the clock inverters (MM21, MM22, MM12, MM13; in ICGx1 MM21 and
  the 4-fin MM16). Measurement alone picks exactly the devices that set the delay.

**Delay-aware split.**
- Leakage: active leakage falls to 0.75-0.77 of the original at SS (DFFHQNx1; 0.77-0.90 at
  FF −40 C), 0.88-0.90 (DHLx1; 0.91-0.94) and 0.68-0.70 (ICGx1; 0.81-0.95).
- Delay: the added delay is between −5 % and +4 %; ICGx1 −1 % everywhere.
- For a cell that never sleeps, this is the variant to use.
- DFFHQNx1 chooses MM21, MM3, MM1 and MM15 at SS, and MM23, MM5, MM21 (and MM3) at FF −40 C. DHLx1
  chooses MM12 and MM7 (MM2 with MM12 or MM6 at FF −40 C). ICGx1 chooses MM21, MM0, MM1 and MM26
  at SS (MM21, MM20, MM0 at FF −40 C).
- Three of the choices, MM21 (DFFHQNx1, ICGx1) and MM12 (DHLx1), are clock-inverter pmos
  devices. Splitting them changes the CLK pin capacitance, which the variant Liberty carries.

**Sleepy keeper.**
- Active mode: active leakage is within 3 % of the original at SS 125/150 C (0.97-1.01). At
  FF −40 C it is up to 14 % higher, because the sleep devices and the SLEEP inverter leak next to
  a cell that leaks only 55-1200 pW.
- Delay: CLK→output delay grows by +20 % to +43 %.
- Sleep mode: leakage falls to 0.54-0.64 of the original's active leakage at SS 125/150 C for
  DFFHQNx1 and DHLx1, and to 0.37-0.42 for ICGx1; at FF −40 C to 0.36-0.50 and
  0.34-0.44 (R 0.36-0.39).
- **Every state that has a sleep result kept its value through sleep**: its outputs were right
  after wake-up.
- **R cells at FF −40 C settle only on the 1 ms rung.** Their sleep currents are 13-50 pA, and
  the virtual VSS still charges after 100 µs (DFFHQNx1 R, state CLK=1 D=0 QN=0: the VDD current
  fell 5.7 % between the quarters of the 100 µs window's last half). With the whole ladder
  (`jleak variants --flavour R --pvt FF_M40C`, 1 ms sleep window, 48 min of wall time on a loaded
  machine) every state of DFFHQNx1, DHLx1 and ICGx1 in R settled and kept its value: sleep
  leakage × 0.359, 0.378 and 0.385 of the original's active mean.
- The virtual rails settle a threshold inside the supply: `vddv` 0.37-0.49 V and `vssv` 0.08-0.22 V
  at SS (0.63 V supply); 0.59-0.64 V and 0.12-0.19 V at FF −40 C (0.77 V supply). The cell keeps
  about 0.15-0.52 V across it. That is enough to hold the latches, and the leakage falls by only
  36-46 % at SS for the flop and latch (58-63 % for ICGx1). The rail-tied keepers conduct as soon
  as a rail moves by about a threshold.
- What the keepers cost and buy: a one-off probe, not in the code, and so not reproducible by
  `make`. It took the generated sleep deck of DHLx1 R at SS 125 C (20 µs) and deleted its two
  keeper lines, leaving plain sleep transistors.
  - Both rails floated to within 10 mV of each other: `vddv` 0.623 V, `vssv` 0.619 V.
  - The sleep current fell to 439-478 pA, against 2.4-6.3 nA with the keepers and 7.7 nA mean
    active.
  - The two states storing Q=1 behind a closed latch (CLK=0 Q=1) woke with Q=0. Their state was
    lost, which is exactly what the retention check reports.
  - So the keepers hold the state at about 10× the leakage of plain sleep transistors (4.8 nA against 0.46 nA, means over the states).
- Not tried: keepers gated by each stage's output (the single-gate form), smaller sleep devices,
  and a plain sleep-transistor variant in the code.

**Best trade-off.**
- Lowest leakage-delay product: the sleepy keeper in sleep mode, best **DFFHQNx1 R at FF −40 C**
  (leakage × 0.359 at +20.5 % delay, product 0.432; see the table); the lowest leakage alone is
  ICGx1 SL at FF −40 C (× 0.335 at +32.7 %). It saves leakage only while asleep, and it
  slows the active cell by 20-43 %.
- For leakage saved in active mode: the delay-aware split footer, best **ICGx1 R at SS 150 C**:
  leakage × 0.678 at −1.1 % delay. For the flop, DFFHQNx1 R at SS 150 C: × 0.750 at +4.1 %.

**Own solver against ngspice.**
- The solver now loads the tables of every device family in a circuit (`solver::native::prepare`:
  one table per model name; `Family` covers R, L, SL and SRAM), so the sleepy keeper's SRAM or R
  sleep devices run beside the cell's own flavour. The SRAM tables are swept like the others
  (`decks/solver_devices.sp`).
- 1170 states (every active state of every original and variant, every settled sleep state):
  median |error| 0.022 %, worst +1.78 %, none failed.
- The errors above 1 % (10 states) are all R cells at FF −40 C, currents of tens of pA: active
  (DFFHQNx1 split footer, sleepy keeper and original, ICGx1 split footer) and, since their 1 ms
  sleep results exist, three asleep (−1.08 to −1.33 %). Elsewhere asleep the worst is −0.31 %.
  Not investigated.
- A gmin check that came out of it: with ngspice's default gmin (1e-12 S) in the sleep transient,
  DFFHQNx1 R at FF −40 C on shifted rails drew 29-34 pA more from VSS than it took from VDD and
  the inputs (the shunts to ngspice's ground, which is VDD there), and its `vssv` sat 0.15 V above
  VSS instead of 0.02-0.08 V. The sleep decks now run at gmin 1e-18 S, like the operating points.
  At the L and SL corners that settled either way, the sleep means moved by at most 0.13 %.

**Method and limits.**
- Engines: ngspice for every number in the tables and the Liberty; the own solver beside it.
- Active-mode leakage: the project's state-leakage machinery (`src/cell/leakage.rs`): transient
  set-up, then a seeded operating point with settle checks.
- Sleep mode: a transient per cell and corner (`decks/variant_sleep.sp`). Every state is set up
  active, then held asleep for 10 µs, or 100 µs / 1 ms when the current has not settled (the
  writer's ladder of holds), then woken.
  - The sleep currents are time averages (`meas AVG`, over ngspice's own time points) over the
    last half of the sleep window. The writer's settle check accepts them: the averages over the
    window's last two quarters agree within 0.5 %, or the mean agrees within 0.5 % with the mean
    of the window ten times shorter. The 0.25 pA floor of the earlier check is gone. The currents
    must balance within 2 % or 2 pA. 21 of the 27 cell-corners settled at
    10 µs; the L cells at FF −40 C took 100 µs, the R cells at FF −40 C 1 ms.
- Delays are measured on the schematic netlists the variants come from: no wiring or diffusion
  capacitance, which the notes say gives 25-45 % fast absolute delays. The comparison, variant
  against original, is on the same footing.
- Variant pin capacitance = the original's value on the extracted netlist plus (variant −
  original) on the schematic, both by the project's charge-integration deck. SLEEP has no
  original and gets its schematic value.
- The sleepy keeper's Liberty has one `leakage_power` per state and mode: the `when` names SLEEP.
  Its `cell_leakage_power` is the mean of all of them. SLEEP is a plain input pin (direction and
  related rails only: on ICGx1 the other inputs carry clock-gate roles).
