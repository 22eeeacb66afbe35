# lavref

lavref is a resistorless nanowatt CMOS voltage reference hard macro on SKY130
(sky130A, sky130_fd_pr devices) for the always-on domain of a microcontroller.
It delivers about 0.5 V into 2 pF from under 200 nA and feeds the brown-out and
wake-up comparators while the core sleeps. EN low is a true power-down with
VREF held at VSS, and the wake-up time after EN rises is bounded so that a
power manager can schedule it. There is no trim.

The six blocks are drawn in Magic and placed and wired into the macro. Every
row of the specification is simulated with each block's extracted netlist,
the main function again with the whole macro extracted flat, and a timed
real-number model in SystemVerilog follows the transistors' wake-up. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with
its source and the run that made it.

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

The headline rows are listed below with their worst corner, from the run
named in the datasheet (section 4). The datasheet gives every row at every
corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R
and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). "Extracted leaf cells"
means each block simulated from its own extraction and joined by the top
schematic, "macro extracted" the whole drawn macro extracted flat.

| Row          | Limit (specification)   | Worst             | Where           | Source                  |
|--------------|-------------------------|-------------------|-----------------|-------------------------|
| vref_tt      | 0.45 to 0.55 V          | 0.506 V           | tt              | extracted leaf cells    |
| vref         | 0.40 to 0.60 V          | 0.479, 0.535 V    | ff_hot, ss_cold | extracted leaf cells    |
| macro_vref   | 0.40 to 0.60 V          | 0.479, 0.535 V    | ff_hot, ss_cold | macro extracted         |
| idd_on       | at most 200 nA          | 135.0 nA          | tt              | extracted leaf cells    |
| wake         | at most 500 us          | 198.1 us          | ss_cold         | extracted leaf cells    |
| idd_off      | at most 10 nA           | 0.23 nA           | ff_hot, 70 C, 1.98 V | extracted leaf cells |
| tc           | at most 150 ppm/C       | 39.6 ppm/C        | ff_hot          | extracted leaf cells    |
| line         | at most 20 mV           | 1.79 mV           | ss_cold, 70 C   | extracted leaf cells    |
| mismatch     | sigma/mean 0.0167       | 0.0079 (50 seeds) | tt              | extracted leaf cells    |
| pm           | at least 45 deg         | 67.3 deg          | ff_hot          | extracted leaf cells    |
| model_wake   | within 15%              | 2.1%              | ss_cold         | model against extracted leaf cells |
| dip_recover  | project, at most 500 us | 119.4 us          | tt              | extracted leaf cells    |

All four configurations ended `SIGNOFF PASS` in that run, and no row is
open. With the whole macro extracted flat the wake-up is 93.3, 192.8 and
83.5 us at tt, ss_cold and ff_hot. The macro measures 184.6 x 132.6 um
(0.0245 mm2), above the 0.02 mm2 of the area budget, which is not a limit of
the specification. The routing channels and the empty corners of
lavref_bias's outline take most of the difference.

The runs below were made once outside CI with the make targets of section 5,
with every block extracted, on commit bc9f6f9. The datasheet's run is on
bc8745a, which differs only in signoff/pending, the patch of the planted
fault stab_fallback and the design notes.

| Run                   | Result |
|-----------------------|--------|
| `make mc300`          | sigma/mean 0.0093 over 300 seeds at tt (sigma 4.7 mV), VREF 0.494 to 0.518 V, supply 112 to 162 nA, wake-up 64 to 110 us |
| `make mc_corners`     | 50 seeds each: sigma/mean 0.0078 at ss_cold (VREF 0.525 to 0.545 V, wake-up 178 to 216 us) and 0.0080 at ff_hot (VREF 0.470 to 0.489 V, supply 151 to 191 nA), every seed in the normal operating point |
| `make escape_corners` | 30 seeds each from the high state: at most 0.0007% from the EN case at ss_cold and 0.00002% at ff_hot |
| `make crossings`      | enable, pd, stab, dip and escape met every row and project limit at ss 70 C 1.62 V, ff 0 C 1.98 V, ff 70 C 1.62 V, sf, fs, tt 1.62 V 70 C, tt 1.98 V 0 C, EN at 1.62 V with VDD 1.98 V, and ss_cold and ff_hot with the opposite R and C corner. The longest dip recovery is 211 us (ss 70 C 1.62 V), the longest wake-up 199 us (ss 70 C 1.62 V), the lowest margin 66.8 deg (ss 70 C 1.62 V), the largest power-down current 0.27 nA (sf, 70 C, 1.98 V), and escape read at most 0.0001% |
| `make kick`           | 100 us supply ramp at ss_cold, tt 1.62 V and ss 70 C 1.62 V: VREF within 0.0002% of the EN case, IA peak 1.49 to 2.08 times its final value |
| `make zero`           | A and B paths within 0.8 deg of each other at 5 kHz at every corner, (ZA - ZB)/GP 10.5 to 11.5 deg behind its dc phase at 5 kHz, so no right-half-plane zero below the crossing |

## 3. Layout

Each block is drawn by its own script in `layout/` (`lavref_core.tcl` draws
lavref_bias and lavref_out, `lavref_support.tcl` the other four), in Magic
from the kit's device generators, with placement in arrays and straight
wires from a small library (`layout/lavref_lib.tcl`). `layout/lavref.tcl`
places the six blocks and wires them on metal3 tracks in two channels and
metal4 runs up and down, with VDD, VSS and EN as pins on the left edge and
VREF on the right. VREF leaves lavref_out on metal4 and runs to its pin on
metal3 between two VSS shields, away from EN, ENI and ENB. `make layout`
writes every GDS and the macro's LEF (Magic's `lef write -hide`) to
build/layout. The picture below is made by `make plots`.

![lavref, the whole macro](doc/lavref.png)

The matched devices are placed as listed below. Every array has dummies at
its ends with all terminals on a supply, which LVS drops.

| Cell           | Array                         | Arrangement |
|----------------|-------------------------------|-------------|
| lavref_bias    | M1, M2, M4, M5 (16 units of W 7.5, L 5) | four rows of four, M2 at the centroid of the seven M1 units and M4 at that of the seven M5 units, M4 and M5 the half turn of M2 and M1 |
| lavref_bias    | M3, S3, M6, S6 (ten strings of four W 0.42, L 20) | one string a row, M6 in rows 0, 3, 6, 9 and S6 in rows 1, 2, 7, 8 with their series order reversed in the inner rows, M3 and S3 on the diagonals of rows 4 and 5 |
| lavref_out     | node B sink and NW diode      | one row, dummy SB SB NW SB SB dummy |
| lavref_out     | M9 and M11                    | one row, dummy M11 M9 M11 M9 M11 M9 M11 dummy, both centroids on the middle slot |
| lavref_out     | M10                           | one column of four units about a middle tap |
| lavref_mirror  | legs IA, IB, IO1, IO2, IO3 (eight units of three W 1.5, L 20) | two rows of six slots, dummy IO1 IB IA IO2 dummy over dummy IO2 IA IB IO3 dummy, the upper row the half turn of the lower, so IA and IB form a cross-coupled quad on the centre with IO2 on the same centroid |
| lavref_ota     | input pair and tail (W 7.5, L 5) | one row, dummy A1 B1 B2 A2 tail dummy |
| lavref_ota     | load mirror (units of three W 1.5, L 20) | one row, three dummies, LA, LB, three dummies, LB the mirror of LA |
| lavref_startup | comparator pair (W 3, L 5)    | one row, dummy A1 B A2 dummy, the two ZA units either side of the ZB unit |
| lavref_startup | comparator load (W 1, L 4)    | one row, dummy XCL2 XCL1 dummy |

The cells' figures come from the same run (`signoff run` on
signoff/lavref_core.toml, lavref_support.toml and lavref_macro.toml, each
ending `SIGNOFF PASS`).

| Cell           | Size              | Area       | Wiring capacitance | DRC          | LVS                           |
|----------------|-------------------|------------|--------------------|--------------|-------------------------------|
| lavref_bias    | 135.1 x 65.2 um   | 8834 um2   | 537 fF             | no violation | 64 devices and 8 ports match  |
| lavref_out     | 44.6 x 35.1 um    | 1578 um2   | 96 fF              | no violation | 22 devices and 9 ports match  |
| lavref_mirror  | 53.6 x 46.7 um    | 2503 um2   | 457 fF             | no violation | 25 devices and 8 ports match  |
| lavref_ota     | 42.5 x 36.4 um    | 1545 um2   | 172 fF             | no violation | 12 devices and 7 ports match  |
| lavref_startup | 67.0 x 34.7 um    | 2327 um2   | 380 fF             | no violation | 59 devices and 8 ports match  |
| lavref_en      | 5.9 x 4.6 um      | 27 um2     | 5.6 fF             | no violation | 4 devices and 5 ports match   |
| lavref         | 184.6 x 132.6 um  | 24478 um2  | 1903 fF            | no violation | 186 devices and 4 ports match |

Extracted, NB carries 222 fF in lavref_bias, most of it in the gate
contacts of the 32 long units on it. It moves the release of the kick, and
at ss_cold the loop then closes the last 2% with its own time constant of
about 70 us (design notes section 6.3). lavref_startup holds a 106 fF MIM
capacitor from the comparator's load gate CD to VDD, so the kick re-arms
after a supply dip (design notes section 3.8).

## 4. Verification

The benches are plain ngspice decks in `benches/`, listed in
`signoff/lavref.toml` and judged by signoff against the locked limits in
`signoff/lavref.limits.toml` and the project rows.

| Bench   | Stimulus                                              | Figures                                    |
|---------|-------------------------------------------------------|--------------------------------------------|
| enable  | EN rises through a two-inverter driver in the ven domain | vref_v, idd_na, wake_us                    |
| kick    | the EN rise on a copy of the top cell with probes on IA and on the start-up's GP port | ia_peak_ratio, ikick_na |
| pd      | EN low 600 us after an on-off cycle                   | idd_na, vref_mv                            |
| tc      | .dc temp 0 to 70 C in 5 C steps                       | ppm (box method)                           |
| line    | .dc VDD 1.62 to 1.98 V at 0 and 70 C                  | dvref_mv                                   |
| psrr    | .ac on VDD                                            | db_1k                                      |
| stab    | Tian's probe between the OTA output and GP            | pm_deg                                     |
| mc      | the enable deck over 50 fixed mismatch seeds          | vref_v                                     |
| startup | VDD ramps of 10 us and 10 ms with EN high             | err10u_pct, err10m_pct                     |
| dip     | with EN high, VDD dips to 0.3 V and to 0.6 V for 50 us with 1 us edges | recover_us              |
| escape  | a start from the high state by .ic beside an EN rise, 30 mismatch seeds | err_pct                  |
| model   | command bench: the tc, line, enable and pd decks above on the same netlists, parameters fitted in Tcl, the Verilator model run with the same EN edge | wake_us, vref_v, idd_na of the model, wake_err_pct |

The final value of VREF is the mean of the last 100 us of a run that lasts
1.5 ms past EN, and no figure is given if VREF moved over 0.5 mV in the last
500 us. The wake-up time runs from EN crossing ven/2 to the last exit of VREF
from the 1% band (`benches/wake.tcl`). The dip recovery runs from VDD back
above 90% of its level to the last exit of VREF from 1% of its value before
the dip, and the larger of the two dips is the figure (`benches/dip.tcl`).
The .dc and .ac benches turn ngspice's transient operating point off, so a
failed operating point is an error, and they stop on an operating point that
is not balanced or sits in the zero- or high-current state. Each prints its
operating point's VREF and supply current. tc, line, psrr, stab and zero
raise the iteration limits (itl1 1000, itl2 2000), which the 0 C operating
points need (design notes sections 3.7 and 3.8). pd, enable and kick take
their supply currents with Gear integration, because the trapezoidal rule
rings on i(vdd) (design notes section 6.7).

The measurements that the project writes have their own tests in `tests/`,
with inputs in `tests/cases/` and a shared runner in `tests/harness.tcl`.
`wake_test.tcl` covers the final value and wake-up time (known rises, an
overshoot, a drifting end, a missing EN edge, garbled and missing files).
`dip_test.tcl` covers the dip recovery (known recoveries, an overshoot, the
worse dip first and second, a run that ends outside the band, a drifting
start, garbled and missing files). `measure_test.tcl` runs the loop gain, the
box method, the line span, the rejection at 1 kHz, the supply, kick and
residue figures of enable, kick and pd (with a wiring spike at the EN edge
that must not count), and the ramp errors (`benches/*.inc`) on small
circuits with known answers, in both directions of slope, and on inputs that
must give no figure. `model_test.tcl` runs the model on parameter sets with
known 1% times and the power-down state, fits synthetic records with known
parameters (among them a slow rise before a fast last approach and a
rippled approach), and must fail on missing, garbled and short parameter
files and on records that never rise or settle.

The planted faults are patches applied by signoff to a copy of the project,
listed as `[[fault]]` entries. A fault in a drawn block patches its
schematic and its layout script alike and rebuilds the layout, so LVS still
matches and the row sees the slip.

| Fault              | Configuration | Slip                                            | Caught by |
|--------------------|---------------|-------------------------------------------------|-----------|
| stab_fallback      | lavref        | transient fallback of the operating point back on, starting guess and raised limits removed | stab stops on an unbalanced operating point |
| ota_inputs_swapped | lavref        | ZA and ZB swapped at the OTA in the top cell    | vref_tt   |
| ota_tail_latch     | lavref        | OTA tail drawn and netlisted as two NW units    | escape    |
| io2_unit_missing   | lavref        | one mirror unit of IO2 left out and its slot drawn as a dummy | tc, and it moves the model's printed vref_v and wake_us (see its entry) |
| bias_unit_miswired | lavref_core   | one M1 unit of the pair array drawn as M2       | LVS of lavref_bias |

The specification's logic fault does not apply, because this grade has no
logic (section 6).

## 5. Use

The project needs the tools of the machine image on PATH: `signoff` (the
project's sign-off), ngspice 45, Magic, netgen, KLayout, Verilator, tclsh and
make, with the sky130A PDK under `$PDK_ROOT`. signoff judges the project and
builds nothing. Only a last line of `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending`, the last line is `SIGNOFF OPEN`.

| Command               | Action                                                        |
|-----------------------|---------------------------------------------------------------|
| `make`                | `make layout`, then the enable bench at tt on the extracted blocks, printing VREF, supply current and wake-up |
| `make test`           | measurement and model tests, `make layout`, then `signoff run` on lavref_core, lavref_support, lavref_macro, lavref and lavref_trim |
| `make layout`         | every block and the macro drawn by Magic into build/layout, with the macro's LEF |
| `make plots`          | doc/lavref.png from the drawn macro (needs $PYTHON_EXE with the klayout module) |
| `make curves`         | the datasheet's curves from the run folders of `make test` (matplotlib in build/venv) |
| `make datasheet`      | `make duty`, then doc/datasheet.rst from the run of `make test` (RUN_ROOT names another checkout) |
| `make duty`           | the model under EN duty cycling at the three corners, from the model bench's parameters |
| `make model-corners`  | the model bench alone at the three corners, into build/work/model |
| `make mc300`          | 300 mismatch seeds at tt                                      |
| `make mc_corners`     | 50 mismatch seeds of the EN rise at ss_cold and at ff_hot     |
| `make escape_corners` | 30 mismatch seeds of the escape bench at ss_cold and at ff_hot |
| `make crossings`      | enable, pd, stab, dip and escape at the crossings of the ranges |
| `make kick`           | enable and a 100 us supply ramp at the hard start-up corners  |
| `make openloop`       | loop current of the core alone, with ideal branch currents    |
| `make zero`           | ZA and ZB against GP with the loop opened                     |
| `make trim_crossings` | lavref_trim's enable, pd, stab, dip and trim at the crossings of -40 to 85 C and 1.62 to 1.98 V |
| `make trim_mc_corners`| 30 mismatch samples of the trim search at ss_m40 and at ff_85 |
| `make trim_tc_codes`  | lavref_trim's temperature sweep at codes 0 and 15 at every corner |

Every target that simulates the drawn blocks runs `make layout` first,
because signoff extracts them from the GDS files in build/layout, which are
built and never committed. CI runs `.ci/run`, which installs what it uses,
prints `signoff/pending` and calls `make test`. The integration views are the LEF that `make layout`
writes (not committed) and the Verilog blackbox `views/lavref.v`.

## 6. Logic

This grade has no logic. EN reaches the switches through lavref_en, so the
specification's logic fault, logic bench and OpenROAD flow do not apply. The
later grade with the four-bit trim brings them.

## 7. Open items

`signoff/pending` lists every row not met and every part not built yet, and
CI prints it. It is empty: every row of the specification is met at every
corner, and no row had to be recorded as out of reach. The dc and ac
benches tc, line, psrr, stab and zero still need raised iteration limits
(design notes sections 3.7 and 3.8, review finding R4). The procedures that
the cell scripts shared are in `layout/lavref_lib.tcl`, which left every
GDS unchanged. A few that draw different shapes in different cells (the
straps and dummy ties of lavref_bias, lavref_out and lavref_startup) stay
local to their scripts.
