# lavref

lavref is a resistorless nanowatt CMOS voltage reference hard macro on SKY130
(sky130A, sky130_fd_pr devices) for the always-on domain of a microcontroller.
It delivers about 0.5 V into 2 pF from under 200 nA and feeds the brown-out and
wake-up comparators while the core sleeps. EN low is a true power-down with
VREF held at VSS, and the wake-up time after EN rises is bounded so that a
power manager can schedule it. There is no trim.

In this grade the core (lavref_bias and lavref_out) is drawn and every row is
simulated with its extracted netlist. The other four blocks are still
schematics with estimated wire loads, and the model, the layout of the other
blocks and of the whole macro, and the datasheet are not built yet
(section 7).

## 1. Design

VREF is a threshold voltage plus two PTAT terms whose slopes cancel the
threshold's own. The output stack gives

    VREF = VGS10 - VGS9 + VGS11

with M10 (nfet_01v8_lvt) in moderate inversion as a diode, M9 (nfet_01v8) as a
weak-inversion follower and M11 (nfet_01v8_lvt) as a weak-inversion diode. The
mix of flavours puts the 0 K intercept of VTH10 + VTH11 - VTH9 near 0.5 V. The
bias current comes from the self-biased loop

    VGS3 + VGS1 - VGS2 = VGS6 + VGS4 - VGS5

in which M3 and M6 are in moderate to strong inversion and M1, M2, M4 and M5
in weak inversion, so I = alpha uCox UT^2. A five-transistor OTA holds ZA equal
to ZB through the pfet mirror gate GP, which gives the line rejection. Its tail
is one NW unit, so the common-mode loop through GP, IO3 and NW has a gain of
0.5 and no second stable state. The start-up kicks GP through a pfet diode
after every EN rise, and a comparator on ZA - ZB re-arms it whenever the loop
runs under about a third of its final current with EN high, for example
after a supply dip. The loop is taken from Automatic Structure Generation and Parameter Optimization
for CMOS Voltage Reference Circuit (IEEE Access, 2020), section IV.A, and each
block's header derives what it relies on.

```
 VDD ────────┬────────────────┬──────────────┬──────────────┐
      ┌──────┴──────┐   ┌─────┴─────┐  ┌─────┴─────┐        │
 EN ─►│ en          │   │ mirror    │  │ startup   │        │
      │ ENI, ENB    │   │ pfet units│◄─┤ kick on GP│        │
      └─────────────┘   └┬──┬─────┬──┘GP└─────▲─────┘        │
                       IA│IB│  IO1..3         │NB, ZA-ZB     │
                    ┌────▼──▼┐    │     ┌─────┴──┐           │
                    │ bias   ├────┼─────┤ NB     │           │
                    │ M1..M6 │ZA,ZB     └────────┘           │
                    └───┬────┘ ▼  │                          │
                        │  ┌───────┐ GP   ┌───────────┐      │
                        │  │ ota   ├──────► mirror    │      │
                        │  └───▲───┘      └───────────┘      │
                        │      │NW ┌──────────────┐          │
                        │      └───┤ out M9 M10   ├──► VREF  │
                        │   IO1..3 │ M11, clamp   │    2 pF  │
 VSS ───────────────────┴─────────┴──────────────┴──────────┘
```

The ports of the macro are listed below.

| Port | Direction | Range                | Use                                                      |
|------|-----------|----------------------|----------------------------------------------------------|
| VDD  | supply    | 1.62 to 1.98 V       | ramps in over 10 us to 10 ms                             |
| VSS  | ground    | 0 V                  | also the substrate                                       |
| EN   | input     | 0 or ven (1.62 V up) | 1.8 V logic from another domain                          |
| VREF | output    | 0.5 V                | drives 2 pF with no dc load, held at VSS while EN is low |

The blocks are one subcircuit a file in `ip/`, and the top cell
`ip/lavref.spice` only wires them and carries the wire-load estimates.

| Cell           | Content                                                                   |
|----------------|---------------------------------------------------------------------------|
| lavref_en      | two long-channel inverters, ENI (EN restored to VDD) and ENB              |
| lavref_mirror  | pfet_01v8 mirror of 1/40 units, GP pull-up while EN is low                |
| lavref_bias    | M1 to M6, the follower sinks and the power-down switches                  |
| lavref_ota     | five-transistor OTA with an nfet_01v8_lvt pair in weak inversion          |
| lavref_out     | M9, M10, M11, the node B sink with its NW diode and the VREF clamp        |
| lavref_startup | kick through a pfet diode on GP, released from NB, re-armed from ZA - ZB   |

## 2. Results

The table below gives the worst figure over the corners of each row and its
margin to the limit, from `signoff run signoff/lavref.toml`. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). Every row simulates lavref_bias and lavref_out
from their extracted netlists and the other four blocks as schematics with
estimated wire loads (source "core extracted"). signoff labels such a row
"met on the schematic", because not every block is drawn yet.

| Row          | Limit (specification)   | Worst             | Where           | Margin        | Source         |
|--------------|-------------------------|-------------------|-----------------|---------------|----------------|
| vref_tt      | 0.45 to 0.55 V          | 0.506 V           | tt              | 44 mV         | core extracted |
| vref         | 0.40 to 0.60 V          | 0.479, 0.535 V    | ff_hot, ss_cold | 65 mV         | core extracted |
| idd_on       | at most 200 nA          | 134.9 nA          | tt              | 65.1 nA       | core extracted |
| wake         | at most 500 us          | 191.6 us          | ss_cold         | 308 us        | core extracted |
| idd_off      | at most 10 nA           | 0.22 nA           | ff_hot, 70 C, 1.98 V | 9.78 nA  | core extracted |
| vref_off     | within 1 mV of VSS      | 0.0001 mV         | ff_hot          | 1.0 mV        | core extracted |
| tc           | at most 150 ppm/C       | 39.6 ppm/C        | ff_hot          | 110 ppm/C     | core extracted |
| tc_typ       | stretch, 80 ppm/C       | 30.7 ppm/C        | tt              | 49 ppm/C      | core extracted |
| line         | at most 20 mV           | 1.79 mV           | ss_cold, 70 C   | 18.2 mV       | core extracted |
| psrr         | stretch, 40 dB at 1 kHz | 42.7 dB           | ss_cold         | 2.7 dB        | core extracted |
| mismatch     | sigma/mean 0.0167       | 0.0100 (50 seeds) | tt              | 0.0067        | core extracted |
| pm           | at least 45 deg         | 67.1 deg          | ff_hot          | 22.1 deg      | core extracted |
| startup_10us | within 1%               | 0.0002%           | tt              | 1.0%          | core extracted |
| startup_10ms | within 1%               | 0.0004%           | tt              | 1.0%          | core extracted |
| model_wake   | within 15%              | not measured      |                 |               | no model yet   |
| kick_peak    | project, at most 3      | 1.40              | ff_hot          | 1.60          | core extracted |
| kick_residue | project, at most 0.1 nA | 2e-14 nA          | ss_cold         | 0.1 nA        | core extracted |
| dip_recover  | project, at most 500 us | 160.1 us          | ss_cold         | 340 us        | core extracted |
| escape       | project, at most 1%     | 0.00002% (30 seeds) | tt            | 1.0%          | core extracted |

The enabled current is 134.9 nA at tt, 110.1 nA at ss_cold and 168.4 nA at
ff_hot. The specification bounds it at typical only. The start-up takes
0.5 to 1.0 nA from VDD after release (schematic, design notes section 3.6).

The runs below were made once outside CI with the make targets of section 5,
on the same netlists.

| Run                   | Result |
|-----------------------|--------|
| `make mc300`          | sigma/mean 0.0098 over 300 seeds at tt (sigma 5.0 mV), VREF 0.493 to 0.522 V, wake-up 64 to 120 us |
| `make mc_corners`     | 50 seeds each: sigma/mean 0.0099 at ss_cold (VREF 0.525 to 0.546 V, wake-up 166 to 210 us) and 0.0102 at ff_hot (VREF 0.470 to 0.490 V, supply 155 to 186 nA), every seed in the normal operating point |
| `make escape_corners` | 30 seeds each from the high state: at most 0.0005% from the EN case at ss_cold and 0.0008% at ff_hot |
| `make crossings`      | enable, pd, stab, dip and escape met every row and project limit at ss 70 C 1.62 V, ff 0 C 1.98 V, ff 70 C 1.62 V, sf, fs, tt 1.62 V 70 C, tt 1.98 V 0 C, EN at 1.62 V with VDD 1.98 V, and ss_cold and ff_hot with the opposite R and C corner. The longest dip recovery is 312 us (fs) and 288 us (ss 70 C 1.62 V), the longest wake-up 189 us (ss_cold with low R and C), the lowest margin 66.6 deg (ss 70 C 1.62 V), and escape read at most 0.0002% |
| `make kick`           | 100 us supply ramp at ss_cold, tt 1.62 V and ss 70 C 1.62 V: VREF within 0.0003% of the EN case, IA peak 1.53 to 1.80 times its final value |
| `make zero`           | A and B paths within 0.4 deg of each other at 5 kHz at every corner, (ZA - ZB)/GP 11 to 13 deg behind its dc phase at 5 kHz, so no right-half-plane zero below the crossing |

## 3. Layout

lavref_bias and lavref_out are drawn by `layout/lavref_core.tcl` in Magic
from the kit's device generators, with placement in arrays and straight
wires (`layout/lavref_lib.tcl`). `make layout` writes their GDS to
build/layout, and `signoff run signoff/lavref_core.toml` checks them with
Magic's and KLayout's DRC, Magic and netgen LVS and extraction, and
simulates the enable bench with both cells extracted (row core_vref). The
four support blocks enter that configuration as schematics until they are
drawn. The picture below is made by `make plots`.

![lavref_bias (left) and lavref_out (right)](doc/lavref_core.png)

The arrays are placed in common centroid as listed below.

| Cell        | Array                         | Arrangement |
|-------------|-------------------------------|-------------|
| lavref_bias | M1, M2, M4, M5 (16 units of W 7.5, L 5) | four rows of four, M2 at the centroid of the seven M1 units and M4 at that of the seven M5 units, M4 and M5 the half turn of M2 and M1 |
| lavref_bias | M3, S3, M6, S6 (ten strings of four W 0.42, L 20) | one string a row, M6 in rows 0, 3, 6, 9 and S6 in rows 1, 2, 7, 8 with their series order reversed in the inner rows, M3 and S3 on the diagonals of rows 4 and 5 |
| lavref_out  | node B sink and NW diode      | one row, dummy SB SB NW SB SB dummy |
| lavref_out  | M9 and M11                    | one row, dummy M11 M9 M11 M9 M11 M9 M11 dummy, both centroids on the middle slot |
| lavref_out  | M10                           | one column of four units about a middle tap |

Every array has a dummy at each end with all terminals on VSS, which LVS
drops. The cells' figures come from `signoff run signoff/lavref_core.toml`,
which ended `SIGNOFF PASS`.

| Cell        | Size          | Area        | Wiring capacitance | DRC          | LVS                          |
|-------------|---------------|-------------|--------------------|--------------|------------------------------|
| lavref_bias | 135.3 x 65.3 um | 8834 um2  | 537 fF             | no violation | 64 devices and 8 ports match |
| lavref_out  | 44.9 x 35.2 um  | 1578 um2  | 96 fF              | no violation | 22 devices and 9 ports match |

The table below compares the schematic (`signoff sim signoff/lavref.toml
enable tc stab --schematic`) with the extracted core (`signoff run
signoff/lavref.toml`) at the three corners.

| Corner  | VREF schematic / extracted | Wake-up schematic / extracted | TC schematic / extracted | Phase margin schematic / extracted |
|---------|----------------------------|-------------------------------|--------------------------|------------------------------------|
| tt      | 0.5063 / 0.5063 V          | 103.9 / 86.8 us               | 30.7 / 30.7 ppm/C        | 68.8 / 67.7 deg                    |
| ss_cold | 0.5349 / 0.5349 V          | 116.4 / 191.6 us              | 30.1 / 30.1 ppm/C        | 69.3 / 68.3 deg                    |
| ff_hot  | 0.4794 / 0.4794 V          | 89.0 / 79.7 us                | 39.6 / 39.6 ppm/C        | 68.2 / 67.1 deg                    |

NB carries 222 fF in the extracted lavref_bias, most of it in the gate
contacts of the 32 long units on it. It moves the release of the kick, and
at ss_cold the loop then closes the last 2% with its own time constant of
about 70 us (design notes section 6.3).

## 4. Verification

The benches are plain ngspice decks in `benches/`, listed in
`signoff/lavref.toml` and judged by signoff against the locked limits in
`signoff/lavref.limits.toml` and the project rows.

| Bench   | Stimulus                                              | Figures                                    |
|---------|-------------------------------------------------------|--------------------------------------------|
| enable  | EN rises through a two-inverter driver in the ven domain | vref_v, idd_na, wake_us, ia_peak_ratio, ikick_na |
| pd      | EN low 600 us after an on-off cycle                   | idd_na, vref_mv                            |
| tc      | .dc temp 0 to 70 C in 5 C steps                       | ppm (box method)                           |
| line    | .dc VDD 1.62 to 1.98 V at 0 and 70 C                  | dvref_mv                                   |
| psrr    | .ac on VDD                                            | db_1k                                      |
| stab    | Tian's probe between the OTA output and GP            | pm_deg                                     |
| mc      | the enable deck over 50 fixed mismatch seeds          | vref_v                                     |
| startup | VDD ramps of 10 us and 10 ms with EN high             | err10u_pct, err10m_pct                     |
| dip     | with EN high, VDD dips to 0.3 V and to 0.6 V for 50 us with 1 us edges | recover_us              |
| escape  | a start from the high state by .ic beside an EN rise, 30 mismatch seeds | err_pct                  |

The final value of VREF is the mean of the last 100 us of a run that lasts
1.5 ms past EN, and no figure is given if VREF moved over 0.5 mV in the last
500 us. The wake-up time runs from EN crossing ven/2 to the last exit of VREF
from the 1% band (`benches/wake.tcl`). The dip recovery runs from VDD back
above 90% of its level to the last exit of VREF from 1% of its value before
the dip, and the larger of the two dips is the figure (`benches/dip.tcl`).
The .dc and .ac benches turn ngspice's transient operating point off, so a
failed operating point is an error, and they stop on an operating point that
is not balanced or sits in the zero- or high-current state. Each prints its
operating point's VREF and supply current. tc, line, stab and zero still
raise the iteration limits (itl1 1000, itl2 2000), which the 0 C operating
points need (design notes section 3.7).

The measurements that the project writes have their own tests in `tests/`,
with inputs in `tests/cases/` and a shared runner in `tests/harness.tcl`.
`wake_test.tcl` covers the final value and wake-up time (known rises, an
overshoot, a drifting end, a missing EN edge, garbled and missing files).
`dip_test.tcl` covers the dip recovery (known recoveries, an overshoot, the
worse dip first and second, a run that ends outside the band, a drifting
start, garbled and missing files). `measure_test.tcl` runs the loop gain, the
box method, the line span, the rejection at 1 kHz, the supply, kick and
residue figures of enable and pd, and the ramp errors (`benches/*.inc`) on
small circuits with known answers, in both directions of slope, and on inputs
that must give no figure.

The planted faults are patches applied by signoff to a copy of the project,
listed as `[[fault]]` entries.

| Fault              | Configuration | Slip                                            | Caught by |
|--------------------|---------------|-------------------------------------------------|-----------|
| stab_fallback      | lavref        | transient fallback of the operating point back on, starting guess and raised limits removed | stab stops on an unbalanced operating point |
| ota_inputs_swapped | lavref        | ZA and ZB swapped at the OTA                    | vref_tt   |
| ota_tail_latch     | lavref        | OTA tail back to two NW units                   | escape    |
| bias_unit_miswired | lavref_core   | one M1 unit of the pair array drawn as M2       | LVS of lavref_bias |

## 5. Use

The project needs the tools of the machine image on PATH: `signoff` (the
project's sign-off), ngspice 45, Magic, netgen, KLayout, tclsh and make, with
the sky130A PDK under `$PDK_ROOT`. signoff judges the project and builds
nothing. Only a last line of `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending`, the last line is `SIGNOFF OPEN`.

| Command               | Action                                                        |
|-----------------------|---------------------------------------------------------------|
| `make`                | enable bench at tt, printing VREF, supply current and wake-up |
| `make test`           | measurement tests, `make layout`, then `signoff run` on signoff/lavref_core.toml and signoff/lavref.toml |
| `make layout`         | lavref_bias and lavref_out drawn by Magic into build/layout    |
| `make plots`          | doc/lavref_core.png from the drawn cells (needs $PYTHON_EXE with the klayout module) |
| `make mc300`          | 300 mismatch seeds at tt                                      |
| `make mc_corners`     | 50 mismatch seeds of the EN rise at ss_cold and at ff_hot     |
| `make escape_corners` | 30 mismatch seeds of the escape bench at ss_cold and at ff_hot |
| `make crossings`      | enable, pd, stab, dip and escape at the crossings of the ranges |
| `make kick`           | enable and a 100 us supply ramp at the hard start-up corners  |
| `make openloop`       | loop current of the core alone, with ideal branch currents    |
| `make zero`           | ZA and ZB against GP with the loop opened                     |

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and
calls `make test`.

## 6. Logic

This grade has no logic. EN reaches the switches through lavref_en, so the
specification's logic fault, logic bench and OpenROAD flow do not apply. The
later grade with the four-bit trim brings them.

## 7. Open items

`signoff/pending` lists every row not met and every part not built yet, and
CI prints it. Today these are the model (and with it the model_wake row and
the circuit fault that must move a model figure), the layout of lavref_en,
lavref_mirror, lavref_ota and lavref_startup, the whole macro drawn and
extracted, and the datasheet. The dc benches tc, line, stab and zero still
need raised iteration limits at 0 C (design notes section 3.7).
