# Timing: the NLDM arcs against the kit and SPICE

<!-- section:delay begin (written by jleak timing --report) -->
## Delay arcs against the kit

Our cell_rise, cell_fall, rise_transition and fall_transition tables (every arc of kind rising_edge, falling_edge, combinational, clear and preset, 7 x 7 points each) against the kit's shipped tables at the shipped corners. Error = (ours - kit) / max(|kit|, 1 ps), per table point. Bounds on the median |error|: 25 % with the CDL netlists, 10 % with the extracted netlists.

Covered (18 cell x flavour x corner x netlist): DFFASRHQNx1 R TT_25C cdl, DFFASRHQNx1 R TT_25C extracted, DFFHQNx1 R FF_0C cdl, DFFHQNx1 R FF_0C extracted, DFFHQNx1 R SS_100C cdl, DFFHQNx1 R SS_100C extracted, DFFHQNx1 R TT_25C cdl, DFFHQNx1 R TT_25C extracted, DFFLQNx1 R TT_25C cdl, DFFLQNx1 R TT_25C extracted, DHLx1 R TT_25C cdl, DHLx1 R TT_25C extracted, DLLx2 R TT_25C cdl, DLLx2 R TT_25C extracted, ICGx1 R TT_25C cdl, ICGx1 R TT_25C extracted, SDFHx2 R TT_25C cdl, SDFHx2 R TT_25C extracted.

### Overall

```
cdl netlists vs kit: 3626 table points, median |error| 21.0 %, worst -56.3 % (bound 25.0 %: met)
extracted netlists vs kit: 3626 table points, median |error| 4.0 %, worst 18.4 % (bound 10.0 %: met)
```

| netlist | all | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | all | 3626 | 21.0 % | -56.3 % | -21.0 % |
| extracted | all | 3626 | 4.0 % | 18.4 % | 3.8 % |

### Per cell

| netlist | cell | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | DFFASRHQNx1 | 1666 | 22.5 % | -56.3 % | -22.4 % |
| cdl | DFFHQNx1 | 588 | 27.6 % | -53.2 % | -27.6 % |
| cdl | DFFLQNx1 | 196 | 27.1 % | -51.2 % | -27.1 % |
| cdl | DHLx1 | 392 | 15.7 % | -49.5 % | -15.5 % |
| cdl | DLLx2 | 392 | 18.3 % | -51.7 % | -18.3 % |
| cdl | ICGx1 | 196 | 7.7 % | -32.6 % | -7.5 % |
| cdl | SDFHx2 | 196 | 28.6 % | -47.7 % | -28.4 % |
| extracted | DFFASRHQNx1 | 1666 | 3.9 % | -18.2 % | 3.5 % |
| extracted | DFFHQNx1 | 588 | 4.7 % | 12.0 % | 4.7 % |
| extracted | DFFLQNx1 | 196 | 4.0 % | 6.6 % | 4.0 % |
| extracted | DHLx1 | 392 | 4.0 % | 14.7 % | 4.0 % |
| extracted | DLLx2 | 392 | 4.0 % | 13.4 % | 4.0 % |
| extracted | ICGx1 | 196 | 3.7 % | 18.4 % | 3.7 % |
| extracted | SDFHx2 | 196 | 4.1 % | 11.4 % | 4.1 % |

### Per arc type

| netlist | timing_type | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | clear | 686 | 20.7 % | -45.4 % | -20.7 % |
| cdl | combinational | 588 | 12.8 % | -39.1 % | -12.7 % |
| cdl | falling_edge | 392 | 24.0 % | -51.7 % | -23.7 % |
| cdl | preset | 784 | 21.6 % | -56.3 % | -21.5 % |
| cdl | rising_edge | 1176 | 27.0 % | -53.2 % | -27.0 % |
| extracted | clear | 686 | 4.0 % | -15.4 % | 3.8 % |
| extracted | combinational | 588 | 3.9 % | 18.4 % | 3.9 % |
| extracted | falling_edge | 392 | 4.0 % | 6.6 % | 4.0 % |
| extracted | preset | 784 | 3.2 % | -18.2 % | 2.1 % |
| extracted | rising_edge | 1176 | 4.5 % | 14.0 % | 4.5 % |

### Per table kind

| netlist | table | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | cell_fall | 882 | 29.0 % | -51.7 % | -28.9 % |
| cdl | cell_rise | 931 | 28.9 % | -56.3 % | -28.9 % |
| cdl | fall_transition | 882 | 10.6 % | -45.2 % | -10.5 % |
| cdl | rise_transition | 931 | 8.4 % | -42.3 % | -8.4 % |
| extracted | cell_fall | 882 | 5.3 % | 14.0 % | 5.2 % |
| extracted | cell_rise | 931 | 4.8 % | 18.4 % | 4.5 % |
| extracted | fall_transition | 882 | 3.8 % | -15.4 % | 3.8 % |
| extracted | rise_transition | 931 | 2.2 % | -9.6 % | 2.1 % |

### Per corner

| netlist | corner | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | FF_0C | 196 | 26.4 % | -47.7 % | -25.8 % |
| cdl | SS_100C | 196 | 28.7 % | -53.2 % | -28.6 % |
| cdl | TT_25C | 3234 | 20.5 % | -56.3 % | -20.5 % |
| extracted | FF_0C | 196 | 2.9 % | 11.2 % | 2.9 % |
| extracted | SS_100C | 196 | 6.5 % | 12.0 % | 6.5 % |
| extracted | TT_25C | 3234 | 3.9 % | 18.4 % | 3.8 % |

### Per flavour

| netlist | flavour | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | R | 3626 | 21.0 % | -56.3 % | -21.0 % |
| extracted | R | 3626 | 4.0 % | 18.4 % | 3.8 % |

### Histograms of the error

#### All points

cdl netlists, all:

```
     < -50 % |   14 #
-50 .. -25 % | 1569 ##################################################
-25 .. -10 % |  958 ###############################
 -10 .. -5 % |  309 ##########
  -5 .. -2 % |  198 #######
   -2 .. 2 % |  496 ################
    2 .. 5 % |   82 ###
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, all:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   43 ##
 -10 .. -5 % |  113 ###
  -5 .. -2 % |   43 ##
   -2 .. 2 % |  404 ##########
    2 .. 5 % | 2133 ##################################################
   5 .. 10 % |  816 ####################
  10 .. 25 % |   74 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

#### Per cell kind

cdl netlists, DFFASRHQNx1:

```
     < -50 % |    9 #
-50 .. -25 % |  749 ##################################################
-25 .. -10 % |  434 #############################
 -10 .. -5 % |  140 ##########
  -5 .. -2 % |   86 ######
   -2 .. 2 % |  208 ##############
    2 .. 5 % |   40 ###
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, DFFHQNx1:

```
     < -50 % |    3 #
-50 .. -25 % |  312 ##################################################
-25 .. -10 % |  131 #####################
 -10 .. -5 % |   44 ########
  -5 .. -2 % |   22 ####
   -2 .. 2 % |   62 ##########
    2 .. 5 % |   14 ###
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, DFFLQNx1:

```
     < -50 % |    1 #
-50 .. -25 % |  106 ##################################################
-25 .. -10 % |   47 #######################
 -10 .. -5 % |    7 ####
  -5 .. -2 % |    7 ####
   -2 .. 2 % |   28 ##############
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, DHLx1:

```
     < -50 % |    0 
-50 .. -25 % |  126 ##################################################
-25 .. -10 % |  117 ###############################################
 -10 .. -5 % |   43 ##################
  -5 .. -2 % |   25 ##########
   -2 .. 2 % |   67 ###########################
    2 .. 5 % |   14 ######
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, DLLx2:

```
     < -50 % |    1 #
-50 .. -25 % |  142 ##################################################
-25 .. -10 % |  112 ########################################
 -10 .. -5 % |   42 ###############
  -5 .. -2 % |   30 ###########
   -2 .. 2 % |   65 #######################
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, ICGx1:

```
     < -50 % |    0 
-50 .. -25 % |   29 ########################
-25 .. -10 % |   61 ##################################################
 -10 .. -5 % |   26 ######################
  -5 .. -2 % |   21 ##################
   -2 .. 2 % |   45 #####################################
    2 .. 5 % |   14 ############
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, SDFHx2:

```
     < -50 % |    0 
-50 .. -25 % |  105 ##################################################
-25 .. -10 % |   56 ###########################
 -10 .. -5 % |    7 ####
  -5 .. -2 % |    7 ####
   -2 .. 2 % |   21 ##########
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, DFFASRHQNx1:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   43 ###
 -10 .. -5 % |  112 #######
  -5 .. -2 % |   42 ###
   -2 .. 2 % |  290 ################
    2 .. 5 % |  915 ##################################################
   5 .. 10 % |  247 ##############
  10 .. 25 % |   17 #
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, DFFHQNx1:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   52 ##########
    2 .. 5 % |  267 ##################################################
   5 .. 10 % |  247 ###############################################
  10 .. 25 % |   22 #####
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, DFFLQNx1:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |    2 #
    2 .. 5 % |  131 ##################################################
   5 .. 10 % |   63 #########################
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, DHLx1:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   14 ###
    2 .. 5 % |  270 ##################################################
   5 .. 10 % |   90 #################
  10 .. 25 % |   18 ####
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, DLLx2:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   16 ###
    2 .. 5 % |  294 ##################################################
   5 .. 10 % |   78 ##############
  10 .. 25 % |    4 #
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, ICGx1:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    1 #
  -5 .. -2 % |    1 #
   -2 .. 2 % |   29 ###########
    2 .. 5 % |  139 ##################################################
   5 .. 10 % |   18 #######
  10 .. 25 % |    8 ###
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, SDFHx2:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |    1 #
    2 .. 5 % |  117 ##################################################
   5 .. 10 % |   73 ################################
  10 .. 25 % |    5 ###
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

#### Per arc type

cdl netlists, clear:

```
     < -50 % |    0 
-50 .. -25 % |  311 ##################################################
-25 .. -10 % |  172 ############################
 -10 .. -5 % |   64 ###########
  -5 .. -2 % |   31 #####
   -2 .. 2 % |   68 ###########
    2 .. 5 % |   40 #######
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, combinational:

```
     < -50 % |    0 
-50 .. -25 % |  136 ####################################
-25 .. -10 % |  189 ##################################################
 -10 .. -5 % |   72 ####################
  -5 .. -2 % |   62 #################
   -2 .. 2 % |  108 #############################
    2 .. 5 % |   21 ######
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, falling_edge:

```
     < -50 % |    2 #
-50 .. -25 % |  191 ##################################################
-25 .. -10 % |   95 #########################
 -10 .. -5 % |   27 ########
  -5 .. -2 % |   15 ####
   -2 .. 2 % |   62 #################
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, preset:

```
     < -50 % |    9 ##
-50 .. -25 % |  333 ##################################################
-25 .. -10 % |  213 ################################
 -10 .. -5 % |   62 ##########
  -5 .. -2 % |   55 #########
   -2 .. 2 % |  112 #################
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, rising_edge:

```
     < -50 % |    3 #
-50 .. -25 % |  598 ##################################################
-25 .. -10 % |  289 #########################
 -10 .. -5 % |   84 ########
  -5 .. -2 % |   35 ###
   -2 .. 2 % |  146 #############
    2 .. 5 % |   21 ##
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, clear:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   25 ###
 -10 .. -5 % |   40 #####
  -5 .. -2 % |    7 #
   -2 .. 2 % |   58 #######
    2 .. 5 % |  458 ##################################################
   5 .. 10 % |   98 ###########
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, combinational:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    1 #
  -5 .. -2 % |    1 #
   -2 .. 2 % |   51 ######
    2 .. 5 % |  458 ##################################################
   5 .. 10 % |   59 #######
  10 .. 25 % |   18 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, falling_edge:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |    6 ##
    2 .. 5 % |  263 ##################################################
   5 .. 10 % |  123 ########################
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, preset:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   18 ###
 -10 .. -5 % |   72 ##########
  -5 .. -2 % |   35 #####
   -2 .. 2 % |  224 ################################
    2 .. 5 % |  360 ##################################################
   5 .. 10 % |   65 ##########
  10 .. 25 % |   10 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, rising_edge:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   65 ######
    2 .. 5 % |  594 ##################################################
   5 .. 10 % |  471 ########################################
  10 .. 25 % |   46 ####
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

#### Per corner

cdl netlists, FF_0C:

```
     < -50 % |    0 
-50 .. -25 % |  105 ##################################################
-25 .. -10 % |   49 ########################
 -10 .. -5 % |   14 #######
  -5 .. -2 % |    8 ####
   -2 .. 2 % |   20 ##########
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, SS_100C:

```
     < -50 % |    2 #
-50 .. -25 % |  103 ##################################################
-25 .. -10 % |   33 #################
 -10 .. -5 % |   23 ############
  -5 .. -2 % |    7 ####
   -2 .. 2 % |   14 #######
    2 .. 5 % |   14 #######
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, TT_25C:

```
     < -50 % |   12 #
-50 .. -25 % | 1361 ##################################################
-25 .. -10 % |  876 #################################
 -10 .. -5 % |  272 ##########
  -5 .. -2 % |  183 #######
   -2 .. 2 % |  462 #################
    2 .. 5 % |   68 ###
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, FF_0C:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   51 ##########################
    2 .. 5 % |  101 ##################################################
   5 .. 10 % |   39 ####################
  10 .. 25 % |    5 ###
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, SS_100C:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |    0 
    2 .. 5 % |   48 ##################
   5 .. 10 % |  138 ##################################################
  10 .. 25 % |   10 ####
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, TT_25C:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   43 ##
 -10 .. -5 % |  113 ###
  -5 .. -2 % |   43 ##
   -2 .. 2 % |  353 #########
    2 .. 5 % | 1984 ##################################################
   5 .. 10 % |  639 #################
  10 .. 25 % |   59 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

#### Per flavour

cdl netlists, R:

```
     < -50 % |   14 #
-50 .. -25 % | 1569 ##################################################
-25 .. -10 % |  958 ###############################
 -10 .. -5 % |  309 ##########
  -5 .. -2 % |  198 #######
   -2 .. 2 % |  496 ################
    2 .. 5 % |   82 ###
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

extracted netlists, R:

```
     < -50 % |    0 
-50 .. -25 % |    0 
-25 .. -10 % |   43 ##
 -10 .. -5 % |  113 ###
  -5 .. -2 % |   43 ##
   -2 .. 2 % |  404 ##########
    2 .. 5 % | 2133 ##################################################
   5 .. 10 % |  816 ####################
  10 .. 25 % |   74 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

<!-- section:delay end -->
## Reading (hand-written; kept outside the generated section)

**Method.** `jleak timing` (src/timing/, decks/timing_delay.sp). Which arcs a cell has, their
timing_type/timing_sense/when, the 7x7 template indices, the slew and delay thresholds, the
units and the input waveform (the kit's `normalized_driver_waveform` named by each pin's
`driver_waveform_rise/fall`) are read from the kit's library by code; every table value is our
ngspice run. Per arc and output edge a set-up sequence is found from the cell's function
(src/timing/stimulus.rs); one deck per input transition holds the seven output loads.

**Extracted netlists: bound met.** Median |error| 4.0 % over 3626 table points (all seven
cells at TT 25 C, DFFHQNx1 also at FF 0 C and SS 100 C; per cell 3.7-4.7 %), worst 18.4 %
(ICGx1). The error is a bias, not
scatter: ours are 2-7 % slower than the kit everywhere (median signed error = median |error|);
it grows with the input transition (DFFHQNx1 TT cell_rise +5 % at 5 ps to +12 % at 320 ps and
the smallest load). A linear input ramp instead of the kit's driver waveform gave 4.0 % instead
of 4.2 % on DFFHQNx1 TT extracted (the waveform adds about 1 % at the largest input
transitions); we keep the kit's waveform, the stimulus its tables were measured with.

**CDL netlists: overall median 21.0 % (bound 25 % met over all points), but missed on the
flip-flops' clock arcs** (DFFHQNx1 27.6 %, DFFLQNx1 27.1 %, SDFHx2 28.6 %; DFFASRHQNx1 22.5 %,
DLLx2 18.3 %, DHLx1 15.7 %, ICGx1 7.7 %).
Measured reason: on identical decks (same devices, stimulus, loads, thresholds), the CDL delays
are 38-43 % shorter than the extracted ones (DFFHQNx1 TT cell_rise: -49 % at 0.72 fF, -14 % at
46 fF; transitions -13 to -20 %). The difference shrinks with load, i.e. it is a fixed
capacitance the CDL lacks: the extracted DFFHQNx1 carries 1.25 fF of wiring capacitance to
ground and 1.21 fF of coupling capacitance on its nets (0.11 fF on QN, the rest on the
internal clock and latch nets that set the intrinsic CLK->QN delay). That capacitance is not in
the schematic, so no setting of the CDL run can recover it; the bound was not widened. Timing
for sign-off is written from the extracted netlists (`--netlist extracted`, the default).

**Covered.** R flavour only. TT 25 C: all seven cells, extracted and CDL; SS 100 C and FF 0 C:
DFFHQNx1 (extracted and CDL). Not covered (ngspice time on a shared machine, ~25-60 s per
extracted deck): the L and SL flavours and the shipped SS/FF corners for the other six cells.
SDFHx2's extracted decks made trapezoidal integration crawl into the 600 s CPU limit; a
trapezoidal attempt now gets 150 s of CPU before gear is tried (src/timing/delay.rs). The sample
library liberty/jleak_SEQ_RVT_SS_150C_timing.lib (DFFHQNx1, DHLx1, extracted) is read by
OpenSTA without warnings.

**The other parts of the timing work.**
- Constraint arcs (setup/hold, recovery/removal, min_pulse_width) against the kit:
  `reports/timing-constraints.md` (R, TT 25 C, diagonal of each table: median 10.1 % CDL,
  1.8 % extracted). `jleak timing --constraints` writes them into the library at every table
  point (checked: DHLx1 R TT 25 C CDL, read by OpenSTA without warnings).
- The written library against direct ngspice runs at off-grid points (worst +4.42 %, bound
  5 %), whole paths through OpenSTA with SPEF and SDF (worst +3.06 %, bound 10 %), the four
  planted faults and Yosys' timing-driven abc: `reports/timing-validation.md`.
- Known defect from the validation, not fixed: at the largest load and the fastest input
  (5 ps, 46 fF) the characteriser's 1000 ps set-up step leaves DHLx1's output unsettled
  (cell_fall +5.84 % against the validator, which agrees within 0.30 % given the same wait);
  ICGx1 cell_fall at that point +7.56 % and fall_transition at (320 ps, 0.72 fF) +5.45 %,
  not yet explained.
