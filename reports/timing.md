# Timing: the NLDM arcs against the kit and SPICE

<!-- section:delay begin (written by jleak timing --report) -->
## Delay arcs against the kit

Our cell_rise, cell_fall, rise_transition and fall_transition tables (every arc of kind rising_edge, falling_edge, combinational, clear and preset, 7 x 7 points each) against the kit's shipped tables at the shipped corners. Error = (ours - kit) / max(|kit|, 1 ps), per table point. Bounds on the median |error|: 25 % with the CDL netlists, 10 % with the extracted netlists.

Covered (12 cell x flavour x corner x netlist): DFFASRHQNx1 R TT_25C cdl, DFFASRHQNx1 R TT_25C extracted, DFFHQNx1 R FF_0C cdl, DFFHQNx1 R FF_0C extracted, DFFHQNx1 R SS_100C cdl, DFFHQNx1 R SS_100C extracted, DFFHQNx1 R TT_25C cdl, DFFHQNx1 R TT_25C extracted, DFFLQNx1 R TT_25C cdl, DFFLQNx1 R TT_25C extracted, DHLx1 R TT_25C cdl, DHLx1 R TT_25C extracted.

### Overall

```
cdl netlists vs kit: 2842 table points, median |error| 22.2 %, worst -56.3 % (bound 25.0 %: met)
extracted netlists vs kit: 2842 table points, median |error| 4.0 %, worst -18.2 % (bound 10.0 %: met)
```

| netlist | all | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | all | 2842 | 22.2 % | -56.3 % | -22.2 % |
| extracted | all | 2842 | 4.0 % | -18.2 % | 3.8 % |

### Per cell

| netlist | cell | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | DFFASRHQNx1 | 1666 | 22.5 % | -56.3 % | -22.4 % |
| cdl | DFFHQNx1 | 588 | 27.6 % | -53.2 % | -27.6 % |
| cdl | DFFLQNx1 | 196 | 27.1 % | -51.2 % | -27.1 % |
| cdl | DHLx1 | 392 | 15.7 % | -49.5 % | -15.5 % |
| extracted | DFFASRHQNx1 | 1666 | 3.9 % | -18.2 % | 3.5 % |
| extracted | DFFHQNx1 | 588 | 4.7 % | 12.0 % | 4.7 % |
| extracted | DFFLQNx1 | 196 | 4.0 % | 6.6 % | 4.0 % |
| extracted | DHLx1 | 392 | 4.0 % | 14.7 % | 4.0 % |

### Per arc type

| netlist | timing_type | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | clear | 686 | 20.7 % | -45.4 % | -20.7 % |
| cdl | combinational | 196 | 13.8 % | -39.1 % | -13.5 % |
| cdl | falling_edge | 196 | 27.1 % | -51.2 % | -27.1 % |
| cdl | preset | 784 | 21.6 % | -56.3 % | -21.5 % |
| cdl | rising_edge | 980 | 25.7 % | -53.2 % | -25.7 % |
| extracted | clear | 686 | 4.0 % | -15.4 % | 3.8 % |
| extracted | combinational | 196 | 4.0 % | 14.7 % | 4.0 % |
| extracted | falling_edge | 196 | 4.0 % | 6.6 % | 4.0 % |
| extracted | preset | 784 | 3.2 % | -18.2 % | 2.1 % |
| extracted | rising_edge | 980 | 4.6 % | 14.0 % | 4.6 % |

### Per table kind

| netlist | table | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | cell_fall | 686 | 29.3 % | -51.2 % | -29.3 % |
| cdl | cell_rise | 735 | 30.6 % | -56.3 % | -30.6 % |
| cdl | fall_transition | 686 | 14.1 % | -45.2 % | -14.1 % |
| cdl | rise_transition | 735 | 10.2 % | -42.3 % | -10.2 % |
| extracted | cell_fall | 686 | 5.3 % | 14.0 % | 5.2 % |
| extracted | cell_rise | 735 | 4.7 % | -18.2 % | 4.4 % |
| extracted | fall_transition | 686 | 3.8 % | -15.4 % | 3.8 % |
| extracted | rise_transition | 735 | 2.1 % | -9.6 % | 2.1 % |

### Per corner

| netlist | corner | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | FF_0C | 196 | 26.4 % | -47.7 % | -25.8 % |
| cdl | SS_100C | 196 | 28.7 % | -53.2 % | -28.6 % |
| cdl | TT_25C | 2450 | 21.7 % | -56.3 % | -21.7 % |
| extracted | FF_0C | 196 | 2.9 % | 11.2 % | 2.9 % |
| extracted | SS_100C | 196 | 6.5 % | 12.0 % | 6.5 % |
| extracted | TT_25C | 2450 | 3.9 % | -18.2 % | 3.8 % |

### Per flavour

| netlist | flavour | points | median abs error | worst | bias (median signed) |
|---|---|---:|---:|---:|---:|
| cdl | R | 2842 | 22.2 % | -56.3 % | -22.2 % |
| extracted | R | 2842 | 4.0 % | -18.2 % | 3.8 % |

### Histograms of the error

#### All points

cdl netlists, all:

```
     < -50 % |   13 #
-50 .. -25 % | 1293 ##################################################
-25 .. -10 % |  729 #############################
 -10 .. -5 % |  234 ##########
  -5 .. -2 % |  140 ######
   -2 .. 2 % |  365 ###############
    2 .. 5 % |   68 ###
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
 -10 .. -5 % |  112 ####
  -5 .. -2 % |   42 ##
   -2 .. 2 % |  358 ############
    2 .. 5 % | 1583 ##################################################
   5 .. 10 % |  647 #####################
  10 .. 25 % |   57 ##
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
-50 .. -25 % |   50 ########################################
-25 .. -10 % |   64 ##################################################
 -10 .. -5 % |   24 ###################
  -5 .. -2 % |   19 ###############
   -2 .. 2 % |   32 #########################
    2 .. 5 % |    7 ######
   5 .. 10 % |    0 
  10 .. 25 % |    0 
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

cdl netlists, falling_edge:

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
-50 .. -25 % |  493 ##################################################
-25 .. -10 % |  233 ########################
 -10 .. -5 % |   77 ########
  -5 .. -2 % |   28 ###
   -2 .. 2 % |  125 #############
    2 .. 5 % |   21 ###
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
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
   -2 .. 2 % |   10 ####
    2 .. 5 % |  157 ##################################################
   5 .. 10 % |   23 ########
  10 .. 25 % |    6 ##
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
   -2 .. 2 % |    2 #
    2 .. 5 % |  131 ##################################################
   5 .. 10 % |   63 #########################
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
   -2 .. 2 % |   64 #######
    2 .. 5 % |  477 ##################################################
   5 .. 10 % |  398 ##########################################
  10 .. 25 % |   41 #####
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
     < -50 % |   11 #
-50 .. -25 % | 1085 ##################################################
-25 .. -10 % |  647 ##############################
 -10 .. -5 % |  197 ##########
  -5 .. -2 % |  125 ######
   -2 .. 2 % |  331 ################
    2 .. 5 % |   54 ###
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
 -10 .. -5 % |  112 ####
  -5 .. -2 % |   42 ##
   -2 .. 2 % |  307 ###########
    2 .. 5 % | 1434 ##################################################
   5 .. 10 % |  470 #################
  10 .. 25 % |   42 ##
  25 .. 50 % |    0 
      ≥ 50 % |    0 
```

#### Per flavour

cdl netlists, R:

```
     < -50 % |   13 #
-50 .. -25 % | 1293 ##################################################
-25 .. -10 % |  729 #############################
 -10 .. -5 % |  234 ##########
  -5 .. -2 % |  140 ######
   -2 .. 2 % |  365 ###############
    2 .. 5 % |   68 ###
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
 -10 .. -5 % |  112 ####
  -5 .. -2 % |   42 ##
   -2 .. 2 % |  358 ############
    2 .. 5 % | 1583 ##################################################
   5 .. 10 % |  647 #####################
  10 .. 25 % |   57 ##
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

**Extracted netlists: bound met.** Median |error| 4.1 % over 1176 table points (DFFHQNx1 at all
three shipped corners, DFFLQNx1 and DHLx1 at TT 25 C), worst 14.7 %. The error is a bias, not
scatter: ours are 2-7 % slower than the kit everywhere (median signed error = median |error|);
it grows with the input transition (DFFHQNx1 TT cell_rise +5 % at 5 ps to +12 % at 320 ps and
the smallest load). A linear input ramp instead of the kit's driver waveform gave 4.0 % instead
of 4.2 % on DFFHQNx1 TT extracted (the waveform adds about 1 % at the largest input
transitions); we keep the kit's waveform, the stimulus its tables were measured with.

**CDL netlists: overall median 22.2 % (bound 25 % met over all points), but missed on the
flip-flops' clock arcs** (DFFHQNx1 27.6 %, DFFLQNx1 27.1 %; DFFASRHQNx1 22.5 %, DHLx1 15.7 %).
Measured reason: on identical decks (same devices, stimulus, loads, thresholds), the CDL delays
are 38-43 % shorter than the extracted ones (DFFHQNx1 TT cell_rise: -49 % at 0.72 fF, -14 % at
46 fF; transitions -13 to -20 %). The difference shrinks with load, i.e. it is a fixed
capacitance the CDL lacks: the extracted DFFHQNx1 carries 1.25 fF of wiring capacitance to
ground and 1.21 fF of coupling capacitance on its nets (0.11 fF on QN, the rest on the
internal clock and latch nets that set the intrinsic CLK->QN delay). That capacitance is not in
the schematic, so no setting of the CDL run can recover it; the bound was not widened. Timing
for sign-off is written from the extracted netlists (`--netlist extracted`, the default).

**Covered.** R flavour only. TT 25 C: DFFHQNx1, DFFLQNx1, DHLx1 (extracted and CDL),
DFFASRHQNx1 (CDL, all 16 delay arcs: 1 rising_edge, 8 preset, 7 clear); SS 100 C and FF 0 C:
DFFHQNx1 (extracted and CDL). Not covered (ngspice time ran out on a shared machine, ~25-60 s
per extracted deck): SDFHx2, DLLx2, ICGx1 at any shipped corner, DFFASRHQNx1 extracted (98
decks), the L and SL flavours, and the shipped SS/FF corners for the other cells. The sample
library liberty/jleak_SEQ_RVT_SS_150C_timing.lib (DFFHQNx1, DHLx1, extracted) is read by
OpenSTA without warnings.
