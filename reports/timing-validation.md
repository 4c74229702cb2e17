# Timing validation: the written timing Liberty against direct ngspice runs, OpenSTA and Yosys

Issue 7, "Accuracy" (direct transistor-level runs), "Formats" and "Planted faults". Sample:
`tests/cases/timing_sample.lib`, written by `make timing-sample` (`jleak timing`, branch
timing-delay as merged at f93df47: kit driver waveform, extracted netlists) for DFFHQNx1, DHLx1 and
ICGx1, R, SS 150 C (0.63 V). Numbers below are from `make validate-timing` and
`tests/timing_validate.rs` on 16 Dec 2026.

## How the validator works (`jleak validate LIB --corner C --temp T --timing`)

- Library read with the project's reader only. Delay arcs are the timing groups with
  cell_rise/cell_fall (rising_edge, falling_edge, combinational, clear, preset); constraint arcs
  are not replayed (left for a later step).
- Points OFF the grid: geometric midpoints between consecutive index values of each table's own
  indices (slew √(5·10) = 7.07 … √(160·320) = 226.3 ps; load √(0.72·1.44) = 1.018 …
  √(23.04·46.08) = 32.58 fF), along the diagonal and anti-diagonal of the midpoint grid, the four
  extreme corners first (`--points N` takes the first N, 12 = all distinct ones). The library's
  value there is its bilinear interpolation (`Table::at`, as a timer reads it).
- Own deck `decks/validate_timing.sp`: one instance per point of the kit's extracted netlist;
  the starting state from the library's own function groups (`Behaviour`), the edge direction
  from timing_type or the claimed timing_sense; the related pin's edge has the slew shape the
  library is defined with (the driver waveform its pins name; the written library names none,
  so the kit's `PreDriver20.5` of the same pin, rows interpolated at the point's slew); thresholds,
  derate and units from the library header; 1 ps maximum step; the deck waits four claimed
  output transitions before and after the edge. Delay = input-threshold to output-threshold
  crossing; transition = slew-threshold crossings × derate.
- The direction the output actually moved is measured; the timing_sense the runs show is
  compared with the claimed one; a value whose output moved the other way is NaN (out of
  tolerance), not a simulator failure.
- Bound 5 % on |measured / library − 1|. Exit 0 / 2 (out of tolerance, wrong sense, library
  problem) / 3 (simulator failure), as `jleak validate`.

## Off-grid points (12 per arc and direction, 192 values)

All within 5 %: worst **+4.42 %** (ICGx1 GCLK fall_transition at 226.3 ps, 1.018 fF), no sense
wrong (4 checked), no simulator failure. 989 s wall on 2 threads (shared machine).

| cell | arc | table | median abs error | worst error |
|---|---|---|---|---|
| DFFHQNx1 | QN <- CLK rising_edge | cell_rise | 0.31 % | +0.91 % |
| DFFHQNx1 | QN <- CLK rising_edge | rise_transition | 0.19 % | +0.42 % |
| DFFHQNx1 | QN <- CLK rising_edge | cell_fall | 0.46 % | +0.94 % |
| DFFHQNx1 | QN <- CLK rising_edge | fall_transition | 0.32 % | +0.88 % |
| DHLx1 | Q <- CLK rising_edge | cell_rise | 0.30 % | +1.03 % |
| DHLx1 | Q <- CLK rising_edge | rise_transition | 0.10 % | +0.32 % |
| DHLx1 | Q <- CLK rising_edge | cell_fall | 0.26 % | +0.82 % |
| DHLx1 | Q <- CLK rising_edge | fall_transition | 0.17 % | +0.49 % |
| DHLx1 | Q <- D combinational | cell_rise | 0.43 % | +1.41 % |
| DHLx1 | Q <- D combinational | rise_transition | 0.11 % | +0.46 % |
| DHLx1 | Q <- D combinational | cell_fall | 0.45 % | +3.16 % |
| DHLx1 | Q <- D combinational | fall_transition | 0.21 % | +1.08 % |
| ICGx1 | GCLK <- CLK combinational | cell_rise | 0.32 % | +1.29 % |
| ICGx1 | GCLK <- CLK combinational | rise_transition | 0.02 % | −0.28 % |
| ICGx1 | GCLK <- CLK combinational | cell_fall | 1.89 % | +4.38 % |
| ICGx1 | GCLK <- CLK combinational | fall_transition | 0.36 % | +4.42 % |

## At the grid points themselves (`--on-grid --points 4`: (5, 0.72), (320, 46.08), (5, 46.08), (320, 0.72))

61 of 64 values agree within 0.7 % (the validator reproduces the characterised values). Three do
not, all falling outputs:

| cell | table | point (ps, fF) | library | measured | error |
|---|---|---|---|---|---|
| ICGx1 | cell_fall | 5, 46.08 | 243.92 | 262.35 | +7.56 % |
| DHLx1 Q <- D | cell_fall | 5, 46.08 | 273.44 | 289.42 | +5.84 % |
| ICGx1 | fall_transition | 320, 0.72 | 20.89 | 22.03 | +5.45 % |

The validator's values are converged in its step: at 0.25 ps instead of 1 ps they move by under
0.4 % (ICGx1 cell_fall at (5, 46.08): 261.95 vs 261.90 ps; measured on the earlier sample).
The two max-load fall delays are where the output's previous (rising) transition is slowest
(GCLK rises in 707 ps at 46 fF), and the characteriser's set-up step is 1000 ps, after which
the output is still a few % of Vdd below the rail. Checked by giving the validator the same
1000 ps wait instead of four claimed transitions: DHLx1 Q <- D cell_fall at (5, 46.08) then
agrees within 0.30 % (was +5.84 %), so the characteriser's set-up is too short there.
ICGx1 GCLK cell_fall only drops to +6.30 % (was +7.56 %): the rest is most likely the
starting state, which the arc (no `when`) leaves open: the validator takes the first
sensitising state of the library's function (CLK=1, ENA=0, SE=0, the stored IQ=1), the
characteriser ENA=1, SE=0; the kit splits this arc by `when` into (ENA)+(!ENA*SE) and
(!ENA*!SE). Not checked further. The ICGx1 fall_transition at (320, 0.72) (+5.45 %) is not
explained. These grid points lie outside the off-grid check's cells (the nearest midpoints,
at 32.6 fF and 226 ps, agree within 4.4 %).

## Whole path (`sta/path_design.v`, `jleak validate LIB --path`)

DFFHQNx1 → DHLx1 (transparent, time borrowed) → DFFHQNx1, the capture clock through ICGx1.
OpenSTA: Liberty + `sta/path_design.spef`, input transition 20 ps, 2 fF on q, 1 ns clock,
propagated; ngspice: the four cells' extracted netlists instanced as in the Verilog, the SPEF's
capacitances on the nets, the same input slew (driver waveform) and load
(`decks/validate_path.sp`). Arrival from the clk port's 50 % crossing:

| pin | edge | OpenSTA | ngspice | error |
|---|---|---|---|---|
| ff1/QN | fall | 88.13 ps | 87.34 ps | +0.90 % |
| ff1/QN | rise | 85.38 ps | 84.24 ps | +1.35 % |
| ff2/D (flop + latch) | fall | 140.49 ps | 136.92 ps | +2.61 % |
| ff2/D (flop + latch) | rise | 131.53 ps | 127.86 ps | +2.87 % |
| ff2/CLK (through the ICG) | rise | 31.54 ps | 30.60 ps | +3.06 % |
| ff2/QN (capture clock + flop) | rise | 132.20 ps | 131.18 ps | +0.78 % |
| ff2/QN (capture clock + flop) | fall | 135.86 ps | 135.17 ps | +0.51 % |

Worst **+3.06 %** against the 10 % bound. The SPEF first had each net's capacitance at the
driver pin and no resistor to the load pins: OpenSTA then left the load pins' capacitance off
the nets (report_checks showed Cap 0.600 on lat/Q instead of 1.12 fF) and every arrival came out
6-9 % early. With 5 Ω from the driver to each load pin (RC under 0.01 ps, left out of the ngspice
deck) the loads are counted.

## Formats

- OpenSTA (`sta/path.tcl`): Liberty, SPEF, `write_sdf`, `read_sdf` of that SDF: no Warning and
  no Error; after read-back every arrival is the same (within 1e-3; 4 digits written). A
  report_checks must run after read_sdf before arrivals are read: read before it, the arrival at
  ff2/D missed the latch's borrowed path (39.7 instead of 76.4 ps on the kit's library).
- With the kit's own TT library the same script draws `Warning 191 ... IOPATH CLK -> GCLK not
  found` on read-back: the kit's ICGx1 has `sdf_cond : "(ENA) | (~ENA & SE)"`, which write_sdf
  copies and read_sdf then does not match. The written library has no sdf_cond and reads back
  clean.
- Yosys (`yosys/map_timing.ys` on `yosys/pipeline.v`): dfflibmap onto DFFHQNx1/DHLx1 of the
  written library, then `abc -D 200 -constr yosys/constr.sdc -liberty <written> -liberty
  <kit INVBUF> -liberty <kit SIMPLE> -script +strash;dch;map,-D,200;print_stats`: 29 cells,
  abc's mapped delay 132.8 ps from the Liberty timing, no unmapped cells. OpenSTA then times
  the mapped netlist with the written library (`sta/mapped.tcl`): no warning from it (the kit's
  SIMPLE library's Warning 1212 is suppressed while reading the kit files, as ORFS does). The
  default abc script and abc's `stime` crash (status B) on the ASAP7 libraries; `-constr` with
  the default script as well.

## Planted faults (tests/timing_validate.rs; each a value out of tolerance on that arc only)

| fault | where (chosen by code) | caught |
|---|---|---|
| cell_rise and cell_fall swapped | DHLx1 Q <- D (rise and fall differ by 19-21 % at 3 of the 4 points) | cell_rise and cell_fall of that arc at those points (−15.8 … +20.9 %), nothing else |
| a unit off by 1000 (cell_rise values × 1000) | DFFHQNx1 QN <- CLK | cell_rise at all 4 points, measured / library = 0.00100 |
| wrong timing_sense (positive → negative_unate) | DHLx1 Q <- D | every value of that arc NaN ("the output rose instead"), and WRONG TIMING_SENSE: library negative_unate, measured positive_unate |
| one transistor's L doubled in the replayed extracted netlist | DFFHQNx1 M11 (nmos, 3 fins, the largest pull-down on QN's net) | cell_fall +8.7 … +24.5 % and fall_transition +21.5 … +34.4 % of QN <- CLK; rise tables unchanged |

None of the four gives a simulator failure or a library problem.

## The validator against the kit's shipped library (reference, not a bound)

The kit's TT 25 C library (Liberate), the 7 product cells, 34 arc directions at the 4 extreme
off-grid points (280 values), with the kit's own driver waveform: every timing_sense as claimed
(26), no simulator failure, but the kit is systematically faster than the validator's runs on the
kit's extracted netlists: median |error| per table 4.8-7.8 % for delays (105 of 280 values beyond
5 %, worst +17 % on ICGx1 cell_rise at 226 ps / 1.0 fF) and 2-4.6 % for transitions (except
DFFASRHQNx1's SETN/RESETN arcs, up to −25 %). The same run with a linear-ramp input gave 70
values beyond 5 %, so the shape explains little of it; the characteriser on the same netlists
reports the same kind of offset against the kit (timing-delay's commit 6aea165: DFFHQNx1 R TT
25 C extracted, median |error| 4.0 %). This is why the bound is applied to
the written library, not to the kit's.

## Tests and time

`tests/timing_validate.rs`, 7 tests: cold cache (every timing deck new) **172 s wall, 4 min 16 s
CPU** on a shared 8-core machine with `RAYON_NUM_THREADS=2`; warm 3.3 s. The sample is committed,
so the test never characterises (that takes 6-9 min).
