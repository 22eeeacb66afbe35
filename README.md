# lavref

lavref is a resistorless nanowatt CMOS voltage reference hard macro on SKY130
(sky130A, sky130_fd_pr devices) for the always-on domain of a microcontroller.
It delivers about 0.5 V into 2 pF from under 200 nA and feeds the brown-out and
wake-up comparators while the core sleeps. EN low is a true power-down with
VREF held at VSS, and the wake-up time after EN rises is bounded so that a
power manager can schedule it. This grade, for 0 to 70 C, has no trim.

The six blocks are drawn in Magic and placed and wired into the macro. Every
row of the specification is simulated with each block's extracted netlist,
the main function again with the whole macro extracted flat, and a timed
real-number model in SystemVerilog follows the transistors' wake-up. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with
its source and the run that made it, from a run before the start-up repair
of this revision (section 2 gives the present figures).

The second grade, lavref_trim (section 6), adds a four-bit output trim and
holds the specification from -40 to 85 C. It reuses five of the drawn
blocks and has two new blocks that are still schematics.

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
after every EN rise, and a comparator on ZA - ZB starts a kick again whenever
the loop runs under about a third of its final current with EN high, at
once after a fast supply dip and only milliseconds later after a slow sag.
Every kick is a one-shot that ends when NB shows
about a fifth of the final current, and every start-up node returns to its
power-down level within a microsecond of EN falling. The loop is taken from Automatic Structure Generation and Parameter Optimization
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
| lavref_startup | one-shot kick through a pfet diode on GP, started from ZA - ZB, ended from NB |

## 2. Results

The headline rows of lavref are listed below with their worst corner, from
the whole run of `make test` on a clean clone of commit d4d7e61, in which
lavref_core, lavref_support, lavref_macro and lavref ended `SIGNOFF PASS`.
The datasheet (`doc/datasheet.rst`) gives every row at every corner from an
earlier run, before the start-up repair of design notes section 3.16, and
has not been generated again. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C).
"Extracted leaf cells" means each block simulated from its own extraction
and joined by the top schematic, "macro extracted" the whole drawn macro
extracted flat.

| Row            | Limit (specification)   | Worst             | Where           | Source                  |
|----------------|-------------------------|-------------------|-----------------|-------------------------|
| vref_tt        | 0.45 to 0.55 V          | 0.506 V           | tt              | extracted leaf cells    |
| vref           | 0.40 to 0.60 V          | 0.479, 0.535 V    | ff_hot, ss_cold | extracted leaf cells    |
| macro_vref     | 0.40 to 0.60 V          | 0.479, 0.535 V    | ff_hot, ss_cold | macro extracted         |
| idd_on         | at most 200 nA          | 135.4 nA          | tt              | extracted leaf cells    |
| wake           | at most 500 us          | 183.9 us          | ss_cold         | extracted leaf cells    |
| idd_off        | at most 10 nA           | 0.23 nA           | ff_hot, 70 C, 1.98 V | extracted leaf cells |
| tc             | at most 150 ppm/C       | 39.6 ppm/C        | ff_hot          | extracted leaf cells    |
| line           | at most 20 mV           | 1.79 mV           | ss_cold, 70 C   | extracted leaf cells    |
| mismatch       | sigma/mean 0.0167       | 0.0079 (50 seeds) | tt              | extracted leaf cells    |
| pm             | at least 45 deg         | 67.7 deg          | ff_hot          | extracted leaf cells    |
| model_wake     | within 15%              | 3.9%              | ss_cold         | model against extracted leaf cells |
| dip_recover    | project, at most 500 us, 1 us edges | 263.2 us | ss_cold     | extracted leaf cells    |
| dip_recover_mc | project, at most 500 us, 30 seeds | 257.6 us | ss_cold         | extracted leaf cells    |
| rewake         | project, at most 500 us | 226.5 us          | ss_cold         | extracted leaf cells    |

The wake-up after EN rises from power-down is 86.1, 183.9 and 76.4 us at
tt, ss_cold and ff_hot, and after EN high 50 us, low 20 us and high again
(rewake) 170.1, 226.5 and 126.0 us. The second rise is slower because the
OTA's load gate OD is not back at its power-down level after 20 us (design
notes, section 3.15). The kick after a dip now lasts 3.4 to 4.4 us, and the
dip recovery is set by the loop alone: 184.5, 263.2 and 207.1 us, and 217.3
to 257.6 us over 30 seeds at ss_cold, where the kick held by the comparator
before the repair gave 65 to 80 us in some seeds and 221 to 225 us in
others. With the whole macro extracted flat the wake-up is 91.0, 178.7 and
79.1 us at tt, ss_cold and ff_hot. The macro measures 184.6 x 132.6 um
(0.0245 mm2), above the 0.02 mm2 of the area budget, which is not a limit of
the specification. The routing channels and the empty corners of
lavref_bias's outline take most of the difference.

The runs below were made once outside CI with the make targets of section 5,
with every block extracted, on commit bc9f6f9, before the start-up repair.
They have not been repeated with the repaired start-up, apart from the dip
over 30 seeds at ss_cold, which is now a row.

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

The cells' figures come from the run of section 2 (`signoff run` on
signoff/lavref_core.toml, lavref_support.toml and lavref_macro.toml, each
ending `SIGNOFF PASS`).

| Cell           | Size              | Area       | Wiring capacitance | DRC          | LVS                           |
|----------------|-------------------|------------|--------------------|--------------|-------------------------------|
| lavref_bias    | 135.1 x 65.2 um   | 8834 um2   | 537 fF             | no violation | 64 devices and 8 ports match  |
| lavref_out     | 44.6 x 35.1 um    | 1578 um2   | 96 fF              | no violation | 22 devices and 9 ports match  |
| lavref_mirror  | 53.6 x 46.7 um    | 2503 um2   | 457 fF             | no violation | 25 devices and 8 ports match  |
| lavref_ota     | 42.5 x 36.4 um    | 1545 um2   | 172 fF             | no violation | 12 devices and 7 ports match  |
| lavref_startup | 67.0 x 34.7 um    | 2327 um2   | 399 fF             | no violation | 66 devices and 8 ports match  |
| lavref_en      | 5.9 x 4.6 um      | 27 um2     | 5.6 fF             | no violation | 4 devices and 5 ports match   |
| lavref         | 184.6 x 132.6 um  | 24495 um2  | 1922 fF            | no violation | 193 devices and 4 ports match |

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
| dip     | with EN high, VDD dips to 0.3 V and to 0.6 V for 50 us with 1 us edges, also over 30 mismatch seeds at ss_cold | recover_us, kick_us |
| rewake  | EN high 50 us, low 20 us and high again                | vref_v, wake_us from the second rise       |
| escape  | a start from the high state by .ic beside an EN rise, 30 mismatch seeds | err_pct                  |
| model   | command bench: the tc, line, enable and pd decks above on the same netlists, parameters fitted in Tcl, the Verilator model run with the same EN edge | wake_us, vref_v, idd_na of the model, wake_err_pct |

The final value of VREF is the mean of the last 100 us of a run that lasts
1.5 ms past EN, and no figure is given if VREF moved over 0.5 mV in the last
500 us. The wake-up time runs from EN crossing ven/2 to the last exit of VREF
from the 1% band (`benches/wake.tcl`). The dip recovery runs from VDD back
above 90% of its level to the last exit of VREF from 1% of its value before
the dip, and the larger of the two dips is the figure (`benches/dip.tcl`),
which also gives kick_us, how long the start-up's KICK stays high after VDD
is back above 90%. The rewake record starts just before the second EN rise,
so `benches/wake.tcl` times that rise.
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
start, the kick's time on in both orders, a kick that stops twice or is
still on at the end, a missing KICK column, garbled and missing files).
`trim_test.tcl` covers the trim search of lavref_trim (a known code list
with a known best code, a reversed step that must read negative, the
largest step first and last, known slopes and box figures, missing,
garbled and short records), and `tstep_test.tcl` the trim step (known
settling and excursion with the worse step first and second, a lead of the
other bits, missing edges, a drifting or late record, garbled and missing
files). `measure_test.tcl` runs the loop gain, the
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
| trim_bits_swapped  | lavref_trim   | the restorers of TRIM1 and TRIM2 take each other's pin in lavref_trim_in | trim_step (the step from code 3 to 4 reads negative) |

The specification's logic fault does not apply to lavref, which has no
logic (section 7). The logic fault, the layout fault of the drawn trim
cells and the circuit fault of lavref_trim that moves a figure of the model
come with the controller, the drawn trim cells and the model with TRIM, and
stand in `signoff/pending` until then.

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

## 6. Trimmed grade, lavref_trim

lavref_trim is a macro of its own beside lavref, with a four-bit output trim
and every row of the specification held from -40 to 85 C. It reuses the
five drawn blocks lavref_en, lavref_mirror, lavref_bias, lavref_ota and
lavref_startup, simulated from their extractions, and adds two blocks that
are still schematics with estimated wire loads: lavref_trim_in and
lavref_out_trim. The top cell `ip/lavref_trim.spice` keeps the instance and
net names of lavref and carries the estimated routes between the blocks,
taken from the drawn lavref macro. Its limits are the locked
`signoff/lavref_trim.limits.toml`, judged by `signoff/lavref_trim.toml`.

The ports of the macro are listed below.

| Port      | Direction | Range                | Use                                                              |
|-----------|-----------|----------------------|------------------------------------------------------------------|
| VDD, VSS, EN | as lavref |                   |                                                                  |
| TRIM[3:0] | input     | 0 or ven (1.62 V up) | binary trim code, static 1.8 V logic from another domain         |
| VREF      | output    | 0.5 V                | code 8 gives the untrimmed value, each code step moves VREF up   |

The two new blocks are listed below.

| Cell            | Content                                                                         |
|-----------------|---------------------------------------------------------------------------------|
| lavref_trim_in  | four pairs of long-channel inverters, T (TRIM restored to VDD) and TB            |
| lavref_out_trim | the output stack of lavref_out with a tapped chain under M10 and its tap decoder |

### 6.1 Trim

Both untrimmed errors are threshold offsets that hold over temperature, so
the trim is a threshold knob that leaves the slope alone. M10 (four lvt
units of W 1, L 20 um) sits on a chain of 15 units, each one regular-
threshold nfet_01v8 followed by lvt pieces of W 1.78, L 4 um. A regular
device at the source end of M10 raises VGS10 and tilts VREF down in slope,
and the lvt pieces under it tilt it back, so each unit leaves the slope
within a few uV/K of its neighbour. A binary tree of nfet switches driven by
T and TB connects the tap under unit k to VSS for code k through exactly
four switches, so each code step adds one unit at the source end of M10
and every boundary between codes is the same kind of change. The units
grow from 0.56 to 4.5 squares down the chain, which keeps the steps at 3.5
to 7 mV. Each regular device is the narrowest whose bin matches the
threshold and its temperature coefficient of the wide W 7+, L 4-8 um bin,
so the chain hangs about 5.8 pF of gate on IO1 and the wake-up stays under
the limit. M11 (W 25, L 5 um) and M9 (14 devices) set the level and the
slope of code 8. The header of `ip/lavref_out_trim.spice` derives the
sizes, and the design notes (section 8) record the attempts.

### 6.2 Results

The rows below come from the whole run of `make test` on a clean clone of
commit d4d7e61 (every other configuration `SIGNOFF PASS`), except
trim_error_mc, which comes from a run of the trim search with 30 samples
at tt on this tree, and with
lavref_trim_in and lavref_out_trim as schematics with estimated wire loads
and the five shared blocks extracted. That run differs from this tree only
in the bound of the operating-point balance check (design notes, section
9.7), which moves no figure, and in these documents. In the whole run two
of the 30 samples stopped on the old bound (ZA - ZB of 2.2 and 2.9 mV at a
balanced point), so trim_error_mc gave no value there. The margin is the
distance from the worst figure to the limit. The corners are tt (1.8 V,
27 C), ss_m40 (ss, 1.62 V, -40 C, high R and C), ff_85 (ff, 1.98 V, 85 C,
low R and C), sf and fs (1.8 V, 27 C), all at code 8 unless a row says
otherwise.

| Row            | Limit                    | Worst              | Where                 | Margin    |
|----------------|--------------------------|--------------------|-----------------------|-----------|
| vref_tt        | 0.45 to 0.55 V           | 0.5113 V           | tt                    | 38.7 mV   |
| vref           | 0.40 to 0.60 V           | 0.4834, 0.5392 V   | sf, fs                | 60.8 mV   |
| trim_error     | at most 1%               | 0.58%              | fs (code 0)           | 0.42%     |
| trim_error_mc  | at most 1%, 30 samples   | 0.62% (sample 28)  | tt                    | 0.38%     |
| trim_step      | at least 1 mV            | 3.51 mV            | sf                    | 2.51 mV   |
| trim_step_max  | at most 10 mV            | 7.65 mV            | ff_85                 | 2.35 mV   |
| wake           | at most 500 us           | 229.7 us           | ss_m40                | 270 us    |
| idd_on         | at most 200 nA           | 135.6 nA           | tt                    | 64.4 nA   |
| idd_off        | at most 10 nA            | 0.63 nA            | ff_85, code 15, 85 C, 1.98 V | 9.37 nA |
| vref_off       | -1 to 1 mV               | 0.00008 mV         | ff_85                 | 1 mV      |
| tc             | at most 150 ppm/C        | 105.6 ppm/C        | ff_85                 | 44.4 ppm/C |
| tc_trimmed     | at most 150 ppm/C        | 107.2 ppm/C        | sf (code 12)          | 42.8 ppm/C |
| tc_typ (stretch) | at most 80 ppm/C       | 96.1 ppm/C         | tt                    | missed by 16.1 ppm/C |
| line           | at most 20 mV            | 1.81 mV            | sf, 85 C              | 18.2 mV   |
| psrr (stretch) | at least 40 dB           | 43.2 dB            | ss_m40                | 3.2 dB    |
| mismatch       | sigma/mean 0.0167        | 0.0087 (50 samples) | tt                   | 0.0080    |
| pm             | at least 45 deg          | 67.5 deg           | ff_85                 | 22.5 deg  |
| startup_10us, startup_10ms | at most 1%   | 0.00002%           | sf                    | 1%        |
| model_wake     | at most 15%              | open               | no model bench yet    |           |
| ready_margin, trim_write, ctrl_* | locked | open               | no controller yet     |           |
| kick_peak      | project, at most 3       | 1.41               | sf                    | 1.59      |
| kick_residue   | project, at most 0.1 nA  | 0.0013 nA          | ff_85                 | 0.099 nA  |
| dip_recover    | project, at most 500 us  | 258.5 us           | ff_85                 | 241.5 us  |
| escape         | project, at most 1%, 30 samples | 0.0003%     | tt                    | 1%        |
| rewake         | project, at most 500 us  | 250.9 us           | ss_m40                | 249.1 us  |
| trim_settle    | project, at most 200 us  | 6.7 us             | ff_85                 | 193.3 us  |
| trim_excursion | project, at most 10 mV   | 0.17 mV            | sf                    | 9.83 mV   |
| slope          | project, at most 5 uV/K  | 4.32 uV/K          | ss_m40                | 0.68 uV/K |

The best codes are 6 (tt), 1 (ss_m40), 8 (ff_85), 12 (sf) and 0 (fs). At tt
the 16 codes span 468.8 to 540.0 mV, -42.5 to +28.8 mV about code 8, so the
fs part trims only at code 0 and has little range to spare downwards. The
enable wake-up at code 8 is 163.1, 229.7, 138.0, 153.1 and 176.0 us at tt,
ss_m40, ff_85, sf and fs, and the rewake figure from the second EN rise is
beside it in the design notes (section 9.6). The trim search takes about
80 s at tt and about 13 minutes at ss_m40, where every operating point
needs gmin stepping, so lavref_trim sets the length of CI.

### 6.3 Benches

The benches of lavref run on lavref_trim from `benches/trim/`, with the
same measurement includes and post scripts, tc over -40 to 85 C and line at
-40 and 85 C. The TRIM pins are driven from the corner parameter `code`
through the two-inverter driver of the EN pin (`benches/trim/pins.inc`). Two
benches are new.

| Bench | Stimulus | Figures |
|-------|----------|---------|
| trim  | command bench (`benches/trim.tcl`): VREF at each of the 16 codes in one ngspice run, each code set by alterparam and reset so a mismatch sample stays one part, then temperature sweeps at the best code (5 C steps) and at codes 0, 8 and 15 (25 C steps) | error_pct, min_step_mv, max_step_mv (signed), code, tc_ppm, slope_delta_uvk |
| tstep | with EN high, TRIM3 rises (code 7 to 8) and falls again through the pin's driver | settle_us (to 1% of the new value, the slower step), excursion_mv |

### 6.4 Runs outside CI

The runs below were made once outside CI with the crossings of `make
trim_crossings` (`runs/lavref_trim_runs.toml`, no mismatch), the sweeps of
`make trim_tc_codes` and 30 mismatch samples of the trim search at ff_85,
each by the signoff commands of those targets, on the tree of this commit
with the balance bound of 2 mV where a run predates it (design notes,
section 9.7). Every block was as in section 6.2.

| Run | Result |
|-----|--------|
| `make trim_tc_codes` | tc at codes 0 and 15: 79.8 and 91.2 (tt), 74.8 and 87.6 (ss_m40), 85.4 and 95.9 (ff_85), 85.6 and 95.9 (sf), 74.7 and 87.0 ppm/C (fs), every one under 150 |
| `make trim_crossings`, ss at 85 C and 1.62 V | VREF 0.531 V, wake-up 250.6 us, power-down 0.37 nA, margin 67.0 deg, trim error 0.21% with steps of 3.2 to 6.7 mV and tc 81.9 ppm/C at the best code, dip recovery 449.0 us with the kick back on 336.2 us after the return |
| `make trim_crossings`, ff at -40 C and 1.98 V | VREF 0.502 V, wake-up 86.3 us, margin 70.8 deg, trim error 0.31%, steps of 3.9 to 8.1 mV, tc 105.6 ppm/C, dip recovery 136.8 us |
| `make trim_crossings`, tt at -40 C | VREF 0.517 V, wake-up 141.1 us, margin 70.7 deg, trim error 0.28%, steps of 3.8 to 7.3 mV, tc 90.7 ppm/C, dip recovery 189.9 us |
| `make trim_crossings`, tt at 85 C | VREF 0.516 V, wake-up 182.8 us, margin 67.3 deg, trim error 0.55%, steps of 3.4 to 7.2 mV, tc 90.7 ppm/C, dip recovery 343.6 us with the kick back on 237.0 us after the return |
| `make trim_crossings`, ff_85 (EN at 1.62 V, VDD at 1.98 V, 85 C) | VREF 0.500 V, wake-up 138.0 us, power-down 0.63 nA at code 15, margin 67.5 deg, trim error 0.03%, steps of 3.5 to 7.7 mV, tc 105.6 ppm/C, dip recovery 258.5 us with the kick back on 162.8 us after the return |
| trim search, 30 samples at ff_85 | 28 samples met the trim rows; samples 12 and 24 stopped at the first operating point on the 2 mV balance bound, which section 9.7 of the design notes explains |

Every row and project limit was met at the crossings. The 30 samples of
the trim search at ss_m40, where one sample takes about 13 minutes, were
not run, so `make trim_mc_corners` has been run only for ff_85.

The dip recovery grows at 85 C. After the dip to 0.6 V the loop returns at
30 to 50% of its current, above the comparator's threshold, so no kick
follows at once, and it creeps back through the OTA for 150 to 330 us
until the comparator starts a second kick. At ss, 85 C and 1.62 V the
recovery is 449 us against the project's 500 us, which is the smallest
margin found. No CI corner of lavref covers 85 C, and lavref_trim's dip row
at ff_85 reads 258.5 us.

## 7. Logic

lavref has no logic. EN reaches the switches through lavref_en, so the
specification's logic fault, logic bench and OpenROAD flow do not apply to
it. The trimmed grade's controller lavref_ctrl, with its testbench, reset
test, flow and logic fault, is not built yet and stands in
`signoff/pending`.

## 8. Open items

`signoff/pending` lists every row not met and every part not built yet, and
CI prints it. lavref has no open row. lavref_trim ends `SIGNOFF OPEN`: its
rows model_wake, ready_margin, trim_write and the controller's rows wait for
the model with TRIM and for lavref_ctrl, and the drawn trim cells, the
assembled macro, its datasheet, the dropout bench (review finding F3) and
the planted logic, layout and model faults of the trimmed grade are not
built yet. The stretch row tc_typ of lavref_trim is missed (96.1 ppm/C at
tt against 80), and it gates nothing. The points below are known and not
mended.

- The dc and ac benches still need raised iteration limits (design notes
  sections 3.7 and 3.8, review finding R4), and at -40 C every operating
  point of lavref_trim needs gmin stepping, so the trim search at ss_m40
  takes about 13 minutes.
- The OTA's load gate OD has no power-down level, so a wake-up after a
  short EN low is slower than one from power-down (design notes, section
  3.15).
- At 85 C a dip of VDD to 0.6 V leaves the loop above the comparator's
  threshold and it recovers slowly, 449 us at ss, 85 C and 1.62 V
  (section 6.4).
- lavref_trim's code 8 sits at 511 mV at tt, and the fs part trims only at
  code 0.
- The procedures that the cell scripts shared are in `layout/lavref_lib.tcl`.
  A few that draw different shapes in different cells (the straps and dummy
  ties of lavref_bias, lavref_out and lavref_startup) stay local to their
  scripts.
