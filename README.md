# lavref

lavref is a resistorless nanowatt CMOS voltage reference hard macro on SKY130
(sky130A, sky130_fd_pr devices) for the always-on domain of a microcontroller.
It delivers about 0.5 V into 2 pF from under 200 nA and feeds the brown-out and
wake-up comparators while the core sleeps. EN low is a true power-down with
VREF held at VSS, and the wake-up time after EN rises is bounded so that a
power manager can schedule it. There is no trim.

This grade is a first cut on transistors. Every figure below comes from the
schematic with estimated wire loads. The layout, the extracted netlists, the
model and the datasheet are not built yet (section 6).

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
to ZB through the pfet mirror gate GP, which gives the line rejection. The
loop is taken from Automatic Structure Generation and Parameter Optimization
for CMOS Voltage Reference Circuit (IEEE Access, 2020), section IV.A, and each
block's header derives what it relies on.

```
 VDD ────────┬────────────────┬──────────────┬──────────────┐
      ┌──────┴──────┐   ┌─────┴─────┐  ┌─────┴─────┐        │
 EN ─►│ en          │   │ mirror    │  │ startup   │        │
      │ ENI, ENB    │   │ pfet units│◄─┤ kick on GP│        │
      └─────────────┘   └┬──┬─────┬──┘GP└─────▲─────┘        │
                       IA│IB│  IO1..3         │NB            │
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
| lavref_startup | level-sensing kick through a pfet diode on GP, released from NB           |

## 2. Results

The table below gives the worst figure over the corners of each row, from
`signoff run signoff/lavref.toml` on the schematic. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C,
low R and C).

| Row          | Limit (specification)  | Worst          | Where           | Source    |
|--------------|------------------------|----------------|-----------------|-----------|
| vref_tt      | 0.45 to 0.55 V         | 0.507 V        | tt              | schematic |
| vref         | 0.40 to 0.60 V         | 0.480, 0.536 V | ff_hot, ss_cold | schematic |
| idd_on       | at most 200 nA         | 144.6 nA       | tt              | schematic |
| wake         | at most 500 us         | 171.7 us       | ss_cold         | schematic |
| idd_off      | at most 10 nA          | 0.19 nA        | ff_hot, 70 C, 1.98 V | schematic |
| vref_off     | within 1 mV of VSS     | 0.0001 mV      | ff_hot          | schematic |
| tc           | at most 150 ppm/C      | 38.8 ppm/C     | ff_hot          | schematic |
| tc_typ       | stretch, 80 ppm/C      | 29.9 ppm/C     | tt              | schematic |
| line         | at most 20 mV          | 1.71 mV        | ss_cold, 70 C   | schematic |
| psrr         | stretch, 40 dB at 1 kHz | 45.3 dB       | ss_cold         | schematic |
| mismatch     | sigma/mean 0.0167      | 0.0092 (50 seeds) | tt           | schematic |
| pm           | at least 45 deg        | 62.0 deg       | ff_hot          | schematic |
| startup_10us | within 1%              | 0.0001%        | ss_cold         | schematic |
| startup_10ms | within 1%              | 0.00002%       | ff_hot          | schematic |
| model_wake   | within 15%             | not measured   |                 | no model yet |
| kick_peak    | project, at most 3     | 1.38           | ff_hot          | schematic |
| kick_residue | project, at most 0.1 nA | 2e-14 nA      | ss_cold         | schematic |

The runs below were made once outside CI with the make targets of section 4,
also on the schematic.

| Run                | Result                                                                  |
|--------------------|-------------------------------------------------------------------------|
| `make mc300`       | sigma/mean 0.0090 over 300 seeds (sigma 4.6 mV), VREF 0.495 to 0.519 V  |
| `make crossings`   | enable, pd and stab met every row at ss 70 C 1.62 V, ff 0 C 1.98 V, ff 70 C 1.62 V, sf, fs, tt 1.62 V 70 C, tt 1.98 V 0 C, EN at 1.62 V with VDD 1.98 V, and ss_cold and ff_hot with the opposite R and C corner |
| `make kick`        | 100 us ramp at ss_cold, tt 1.62 V and ss 70 C 1.62 V: VREF within 0.0002% of the EN case, IA peak 1.47 to 1.61 I |
| `make zero`        | A and B paths within 0.5 deg of each other at 5 kHz at every corner, no right-half-plane zero |

## 3. Verification

The benches are plain ngspice decks in `benches/`, listed in
`signoff/lavref.toml` and judged by signoff against the locked limits in
`signoff/lavref.limits.toml`.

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

The final value of VREF is the mean of the last 100 us of a run that lasts
1.5 ms past EN, and no figure is given if VREF moved over 0.5 mV in the last
500 us. The wake-up time runs from EN crossing ven/2 to the last exit of VREF
from the 1% band (`benches/wake.tcl`). The .dc and .ac benches turn ngspice's
transient operating point off, so a failed operating point is an error, and
they stop on an operating point that is not balanced or sits in the zero- or
high-current state. Each prints its operating point's VREF and supply current.

The measurements that the project writes have their own tests in `tests/`,
with inputs in `tests/cases/`. `wake_test.tcl` covers the final value and
wake-up time (known rises, an overshoot, a drifting end, a missing EN edge,
garbled and missing files). `measure_test.tcl` runs the loop gain, the box
method, the line span, the rejection at 1 kHz, the supply, kick and residue
figures of enable and pd, and the ramp errors (`benches/*.inc`) on small
circuits with known answers, in both directions of slope, and on inputs that
must give no figure. Planted faults (`tests/faults/`) are listed as `[[fault]]` entries.

## 4. Use

The project needs the tools of the machine image on PATH: `signoff` (the
project's sign-off), ngspice 45, tclsh and make, with the sky130A PDK under
`$PDK_ROOT`. signoff judges the project and builds nothing. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the last
line is `SIGNOFF OPEN`.

| Command          | Action                                                        |
|------------------|---------------------------------------------------------------|
| `make`           | enable bench at tt, printing VREF, supply current and wake-up |
| `make test`      | measurement tests, then `signoff run signoff/lavref.toml`     |
| `make mc300`     | 300 mismatch seeds at tt                                      |
| `make crossings` | enable, pd and stab at the crossings of the ranges            |
| `make kick`      | enable and a 100 us supply ramp at the hard start-up corners  |
| `make openloop`  | loop current of the core alone, with ideal branch currents    |
| `make zero`      | ZA and ZB against GP with the loop opened                     |

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and
calls `make test`.

## 5. Logic

This grade has no logic. EN reaches the switches through lavref_en, so the
specification's logic fault, logic bench and OpenROAD flow do not apply. The
later grade with the four-bit trim brings them.

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet, and CI
prints it. Today these are the model (and with it the model_wake row and the
circuit fault that must move a model figure), the layout of the core and of
the other blocks with DRC, LVS and extracted re-simulation (and with it the
layout fault), and the datasheet. One design finding is open too. Under some
mismatch draws the circuit has a second stable state near 1 V and 4 uA,
where the OTA's input pair is in triode. The EN rise over 300 seeds and the
supply ramps reach the normal state, and the dc and ac benches stop on the
high state rather than judge it.
