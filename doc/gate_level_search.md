# Gate level search on the shared-well chain

The main devices 2 to 11 of the rectifier take their gate from a net gK that a 38 fF MIM keeps on nK
and a two-PMOS diode divider from nK to n(K-2) sets at DC. Here the wells of every odd position are
moved to the next even node, so the odd devices see a reverse body bias of about two node steps. We
searched the divider's sizes and types for the gate level that gives the best worst-corner PCE, with
the topology of the extracted layout unchanged.

Every figure below comes from the extracted layout with the odd wells moved by hand (the scratch
shared-well netlist) plus the kit's n-well junctions (`ddnwpsub`, with the sidewall `fcs` fix), run
through the settled-PCE harness at -15 dBm into 1 Mohm, 80 steps per RF cycle. The board is the 50 ohm
source, series C and shunt L (Q = 30) with the 50 fF pad. Cp includes the pad.

## How a divider is screened

A full settled run costs 10 to 25 CPU minutes, so dividers were first screened without the chain
(`python3 -m measure.divider_screen`). Every string node and gate net is driven with its mean and RF
fundamental taken from a chain run at that corner, the gate net is forced to its cathode plus a trial
offset, and the divider's DC current into the gate net is averaged over 24 RF phases. The level is
where that mean current crosses zero, and its slope is the conductance that holds the net (the hold).
A plain transient average does not work here, because Gear's error on the divider's gate current at
915 MHz is larger than the DC current itself.

On the baseline at fast_hot the screen lands 4 to 11 mV less negative than the settled chain at every
position (for example g2 -0.195 V against -0.200 V, g5 -0.111 V against -0.115 V).

The screen now puts every device in the n-well on its cathode, as the layout draws it. The levels
below were screened with the odd wells moved, as the netlist of this search had them.

A small script wrote the resized netlist (removed since the divider gave way to the tracking bias). Halves that change drop their junction areas,
so the kit computes them from w, and the other lines are kept as extracted.

## Results

Offsets are gK - nK, mean over the last window, lowest to highest of g2 to g11. The start board is
0.40 pF and 35.6 nH.

| candidate (upper half, lower half, odd and even alike) | board | corner | PCE | VOUT | p_rf_pct | chain_eff_pct | Rp | Cp | loaded Q | offsets | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline: lv 0.6/8, lv 2.4/2 | start | slow_cold | 2.84 % | 0.948 V | 17.4 | 16.3 | 27.8 k | 463 fF | 74.1 | -0.226 to -0.105 V | not settled after 12 runs, VOUT falling 7 mV per run |
| baseline | start | typ | 6.44 % | 1.428 V | 26.7 | 24.1 | 16.6 k | 453 fF | 43.3 | -0.226 to -0.094 V | settled, one run |
| baseline | start | fast_hot | 6.12 % | 1.391 V | 48.0 | 12.7 | 6.51 k | 449 fF | 16.8 | -0.200 to -0.112 V | settled, three runs |
| C1: lv 0.15/0.13, lv 2/0.5 | start | slow_cold | 2.07 % | 0.810 V | 14.5 | 14.3 | 26.9 k | 411 fF | 63.5 | -0.222 to -0.115 V | failed: below baseline, not settled after 12 runs, VOUT rising 13 mV per run |
| C1 | start | typ | 3.44 % | 1.043 V | 16.3 | 21.1 | 21.5 k | 404 fF | 49.9 | -0.186 to -0.064 V | settled, one run |
| C1 | start | fast_hot | 5.69 % | 1.341 V | 27.8 | 20.5 | 10.2 k | 398 fF | 23.3 | -0.152 to -0.084 V | settled, one run |

The baseline slow_cold row is read from run 12, the harness's last, with the harness's own Fourier
fit. The C1 slow_cold row is read from its run 12 in the same way.

## Board

A small search script took each corner's Rp and Cp and found the series C and shunt L that maximise
the lowest corner's share of the available power reaching Rp, including the inductor's loss. It did
what `python3 -m measure.lsection --corner ...` does, so only `measure/lsection.py` is kept. On the start board it reproduces the harness's p_rf_pct to within 0.2 points at all three
baseline corners.

| chain | board | slow_cold | typ | fast_hot |
|---|---|---|---|---|
| baseline | start, 0.400 pF, 35.6 nH | 17.5 % | 26.8 % | 48.0 % |
| baseline | 0.276 pF, 41.10 nH | 19.7 % | 27.7 % | 42.5 % |
| C1 | start, 0.400 pF, 35.6 nH | 14.2 % | 15.9 % | 27.2 % |
| C1 | 0.266 pF, 44.85 nH | 21.6 % | 25.1 % | 37.3 % |

These shares are predicted from Rp and Cp, which move with the drive, and no chain was rerun on a
chosen board. Multiplying them by each corner's chain efficiency from the table gives a rough
worst-corner PCE of 3.2 % for the baseline and 3.1 % for C1, both at slow_cold and both from runs that
had not settled. The slow_cold share stays near 20 % because the loaded Q there is 60 to 75, so a board
alone cannot lift the worst corner much.

## Screen of the divider levels

Levels from the screen, with the chain's node voltages of the baseline run at that corner (slow_cold
from run 12, fast_hot settled). Hold is the weakest position's.

| upper, lower | slow_cold even | slow_cold odd | slow_cold hold | fast_hot even | fast_hot odd | fast_hot hold |
|---|---|---|---|---|---|---|
| lv 0.6/8, lv 2.4/2 (baseline) | -0.158 to -0.107 V | -0.079 to -0.025 V | 0.037 nS | -0.195 to -0.150 V | -0.132 to -0.108 V | 46 nS |
| lv 0.15/0.13, lv 2/0.5 (C1) | -0.186 to -0.132 V | -0.110 to -0.052 V | 0.026 nS | -0.173 to -0.127 V | -0.107 to -0.079 V | 222 nS |
| lv 0.15/0.13, lv 2.4/2 | -0.175 to -0.122 V | -0.099 to -0.041 V | 0.018 nS | -0.158 to -0.112 V | -0.092 to -0.063 V | 149 nS |
| lv 0.6/0.13, lv 2/0.5 | -0.146 to -0.092 V | -0.072 to -0.019 V | 0.14 nS | -0.155 to -0.107 V | -0.091 to -0.066 V | 408 nS |
| lv 2/0.13, lv 2/0.5 | -0.130 to -0.077 V | -0.055 to -0.003 V | 0.28 nS | -0.135 to -0.089 V | -0.070 to -0.045 V | 738 nS |
| lv 0.6/8, lv 0.15/8 | -0.096 to -0.050 V | -0.021 to +0.010 V | 0.005 nS | -0.141 to -0.103 V | -0.076 to -0.049 V | 12 nS |
| hv 10/0.45, lv 2/0.5 | -0.191 to -0.132 V | -0.082 to +0.007 V | 0.024 nS | -0.209 to -0.161 V | -0.128 to -0.075 V | 67 nS |
| lv 0.6/8, hv 1/0.45 | -0.070 to -0.043 V | no convergence | 0.004 nS | -0.114 to -0.089 V | -0.032 to -0.025 V | 8 nS |

The full grid (six upper halves by six lower halves) is in the run folders. Two things stand out.

- With the stock divider the level at slow_cold is less negative than at fast_hot, the opposite of
  what PCE wants (about -0.25 V at slow_cold, near zero at fast_hot). Only a narrow, short upper half
  (lv 0.15/0.13) turns the trend, and then by 10 to 30 mV, far short of the 0.25 V needed.
- At slow_cold every divider in the grid holds its net through less than 0.3 nS. With about 80 fF on
  the net that is a time constant of hundreds of microseconds to milliseconds, so in the harness the
  slow_cold offsets are still those of the preset (one node step below the cathode), drifting
  towards the level. The baseline slow_cold run never settles for this reason. The integration error at
  80 steps pumps the gate nets by about 0.2 mV/us (16 pA on 80 fF), so a hold of at least 3 nS is needed
  to keep that error below 5 mV. No screened divider comes within a factor of ten of that at slow_cold.

The hv PMOS as the upper half (L = 0.45 um) is weaker still at slow_cold, and as the lower half it
pulls the level towards zero at both corners. With the screen's odd positions at slow_cold it does not
converge, because the source-body junctions of the odd devices are forward-biased by up to 0.5 V at the
RF peak (n11 swings 0.5 V around VOUT).

## C1 on the chain

C1 was started with each gate net preset to its screened level (a scratch wrapper of the harness, since
replaced by the `--levels` option of `measure/gate_trial.py`) to
shorten the slow_cold drift, and with VOUT preset near the baseline's figure at that corner. The
baseline runs used the harness's own presets. At fast_hot the offsets moved 30 to 50 mV towards zero
and the chain's own efficiency rose from 12.7 to 20.5 %, as the design notes predict. Rp rose from 6.5
to 10.2 k, so on the start board less power entered. At typ the chain's efficiency fell from 24.1 to
21.1 % and Rp rose to 21.5 k, so PCE fell to 3.4 %. At slow_cold the chain first fell to 0.65 V and was
still climbing after 12 runs, with its gate nets drifting away from the screened levels. C1 is below
the baseline at every corner on the start board and about level with it on each one's chosen board,
so it fails.

## Open items

- The step test (80 against 160 steps per RF cycle at slow_cold) was not run. By the screen every
  divider tried, the baseline included, would fail it, because its hold at slow_cold is below 0.3 nS.
- No chain was rerun on its chosen board, and neither slow_cold run settled.
- Dividers that hold the net by at least 3 nS at slow_cold need far wider halves. Scaling both halves
  keeps the level, but costs backward current at fast_hot (the hold there grows by the same factor).
  Splitting a narrow upper half into fingers (ng) may keep its steeper trend at a useful width.
