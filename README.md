<!--
  README.md   lucid-burst burst transmitter macro
-->

# lucid-burst

lucid-burst is a carrier-burst transmitter macro for impulse-radio UWB ranging on IHP SG13G2. It sends bursts of exactly N carrier cycles (N even, 4 to 16) at a trimmed carrier between 3.25 and 4.75 GHz into a 50 ohm differential antenna. Its own LC VCO is the time base: a counter of carrier cycles ends the burst, so the main lobe is 2f0/N with no frequency reference. Every circuit is hand-written SPICE on the kit's sg13_lv devices, the pulse sequencer is SystemVerilog synthesised onto sg13g2_stdcell, and the drawn core is Magic Tcl.

## 1. Block diagram

The tank buffer clocks on each falling differential crossing (the counted edge). The counter raises `last` after counted edge N-2, and the stop latch pulls the shunt gate on counted edge N, so the shunt conducts just after the N-th rising crossing.

```
             vdda (centre tap)
                 |
          tank_inductor (3.0 nH diff, Q 10 at 4 GHz, lumped)
           tank_p | tank_n
   - - - - - - - -+- - - - - - - - - - - - - - - - - - - - -   tx_core
  | vco: pair, tail enable, PMOS shunt, kick pair on tank_n |
  | capacitor_bank (6 bit, differential MIM switching)      |
  | tank_buffer (falling crossing) -> prescaler -> ck2      |-----> counter -> div_out
  | stop_latch (armed = last & ck2_b, fire latch) <- last   |<----- last
   - - - - - - - - - - - - - - - - - - - - - - - - - - - - -
        | tank_p/n                   | shunt, tail_en, done
        v                            v
  driver (AC-coupled pre-driver,     sequencer (sg13g2_stdcell)
  diff pair, rppd loads) -> ant      clk, tx_req -> bias_en, run
  bias_dac (Vgs/R reference, 2-bit VCO tail, nbias)
```

## 2. Results

The table gives each row of the specification and the project's own rows with the figure of the sign-off run of 21 December 2026 (ngspice 45). The drawn core (tx_core) is simulated from its extracted layout, and the rest of the macro from its schematic. A row missed at a corner is marked, and its reason stands in `signoff/pending`; no figure means the bench printed none.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| whole_typ, pulse errors in 40 pulses | 0 | 0 (second run, see below) | | | |
| whole_corners, pulse errors in 3 pulses | 0 | 0 | 3 (missed) | 3 (missed) | 0 |
| power at 10 MP/s, N = 16, 4.0 GHz | at most 3.2 mW | 2.90 mW | | | |
| cycles, N = 4, 8, 16 at cap 0 and 63 | 0 errors | 0 | 103 (missed) | 103 (missed) | 19 (missed) |
| ringdown after the shunt | at most 1 period | 1.13 (missed) | 0.18 | 0.15 | 0.45 |
| cycles under mismatch, 10 samples at tt | 0 errors | 0 in 8 samples, 4 and 11 in two (missed) | | | |
| range_high, code 0 | at least 4.75 GHz | 4.82 | 4.80 | 4.79 | 4.85 |
| range_low, code 63 | at most 3.25 GHz | 3.10 | 2.98 | 2.98 | 3.23 |
| trim accuracy, 3.5, 4.0, 4.5 GHz | at most 1% | no figure (4.5 GHz untrimmed) | no figure | no figure | 2.06% (missed) |
| swing at the trimmed codes | at least 200 mV | no figure | no figure | no figure | 238 mV |
| startup, release to 80% of the settled amplitude | at most 1 ns | 0.82 ns | 2.66 ns (missed) | 4.76 ns (missed) | 0.19 ns |
| model main-lobe bandwidth | within 10% | not built | | | |
| logic bench, reset test, slack and routing | | not built | | | |
| phase spread at 4.0 GHz (stretch), 10 samples at tt | under 5 deg | 0.09 to 0.65 deg | | | |
| stop delay, early margin | at least 0 ps | 79 | 641 | 635 | 63 |
| stop delay, late margin | at least 0 ps | -15 (missed) | -5110 (missed) | -5133 (missed) | -3870 (missed) |
| stop delay margins, 10 samples at tt | at least 0 ps | early 76 to 136, late -610 to -6 (missed) | | | |
| bank settling after a code change | at most 0.5% | 0.031% | 0.015% | 0.005% | 0.018% |
| div_out against the tank's carrier | at most 0.5% | 0.005% | 100% (missed) | 100% (missed) | 0.003% |
| prescaler speed, missed or extra edges | 0 | 129 (missed) | 320 (missed) | 285 (missed) | 96 (missed) |
| counter division errors | 0 | 7 (missed) | 7 (missed) | 7 (missed) | 6 (missed) |
| counter last errors | 0 | 14 (missed) | 28 (missed) | 28 (missed) | 14 (missed) |
| counter preset after a wrap | 0 | 0 | 0 | 0 | 0 |
| bias start-up, pulses of 4 | 4 | 4 | 4 | 4 | 4 |
| bias settling to 2% | at most 4 ns | 2.52 ns | 1.65 ns | 2.47 ns | 3.60 ns |
| driver swing, 0.5 and 0.8 V tank | at least 240 mV | 239 mV (missed) | 261 mV | 217 mV (missed) | 237 mV (missed) |
| tx_core DRC, LVS, code-0 carrier of the core alone | 0 errors, match, at least 4.75 GHz | pass, 4.84 GHz | 4.82 GHz | 4.80 GHz | 4.87 GHz |

The whole sign-off run took 51 minutes on 8 cores and 214 CPU minutes. In it the whole_typ deck stopped at 93 ns with a step too small on the extracted core; with Gear integration it sent all 40 pulses with none wrong in a second run of that bench alone (`signoff sim` at tt, 41 CPU minutes), and the deck now uses it.

## 3. Set-up

Two commands serve a fresh clone on this machine (ngspice 45, Yosys with read_slang, tclsh 8.6 with tcllib, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer netlist and runs the main job, the whole circuit at typical, printing the pulses it sent |
| `make test` | builds everything, runs the Tcl unit tests and then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages it needs, runs `make test`, prints its user and system time and then `signoff/pending`. Longer records are make targets outside CI: `make crossings` runs each block's shortest bench at the corner crossings and writes `doc/crossings.rst`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and CI runs it whole on every configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met with its best figure and every part of the specification not yet built. The limits are the specification's and are kept in `signoff/lucid_burst.limits.toml`, an exact copy of the locked file. The project's own rows (stop window, bank settling, division, block benches) are in `signoff/lucid_burst.toml`, and the planted faults are its `[[fault]]` entries, each a patch in `tests/faults/`.

## 5. Repository

Each folder holds one kind of file.

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the Tcl scripts that turn their vectors into figures |
| `tools/` | measurement procedures, the production trim, the crossing table, netlist conversion of the sequencer |
| `rtl/`, `flow/` | sequencer SystemVerilog and its synthesis script |
| `layout/` | Magic Tcl of the drawn core |
| `signoff/` | limits, configurations and the pending list |
| `tests/` | tcltest tests, their cases and the planted faults |
| `doc/` | datasheet, design review record, design notes, crossing table |
