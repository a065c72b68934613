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

The table gives each row of the specification and the project's own rows with the figure of the sign-off run of 21 December 2026 on a clean clone (ngspice 45). The drawn core (tx_core) is simulated from its extracted layout, and the rest of the macro from its schematic. A row missed at a corner is marked, and its reason stands in `signoff/pending`; no figure means the bench printed none.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| whole_typ, pulse errors in 40 pulses | 0 | 0 | | | |
| whole_corners, pulse errors in 3 pulses at cap 24 | 0 | 3 (missed) | 3 (missed) | no figure (step too small) | 3 (missed) |
| power at 10 MP/s, N = 16, 4.0 GHz | at most 3.2 mW | 3.18 mW | | | |
| cycles, N = 4, 8, 16 at cap 0 and 63 | 0 errors | 0 | 82 (missed) | 102 (missed) | 0 |
| ringdown after the shunt | at most 1 period | 1.17 (missed) | 0.57 | 0.19 | 0.58 |
| cycles under mismatch, 10 samples at tt | 0 errors | 0 in every sample | | | |
| range_high, code 0 | at least 4.75 GHz | 4.85 | 4.83 | 4.82 | 4.88 |
| range_low, code 63 | at most 3.25 GHz | 3.11 | 2.99 | 2.99 | 3.24 |
| trim accuracy, 3.5, 4.0, 4.5 GHz | at most 1% | 0.48% | no figure | no figure | 1.18% (missed) |
| swing at the trimmed codes | at least 200 mV | 244 mV | no figure | no figure | 233 mV |
| startup, release to 80% of the settled amplitude | at most 1 ns | 0.58 ns | 0.76 ns | 0.79 ns | 0.24 ns |
| model main-lobe bandwidth | within 10% | not built | | | |
| logic bench, reset test, slack and routing | | not built | | | |
| phase spread at 4.0 GHz (stretch), 10 samples at tt | under 5 deg | 0.02 to 0.41 deg | | | |
| stop delay, early margin | at least 0 ps | 74 | 669 | 673 | 40 |
| stop delay, late margin | at least 0 ps | 14 | -5014 (missed) | -5026 (missed) | 64 |
| stop delay margins, 10 samples at tt | at least 0 ps | early 71 to 80, late 0.04 to 25 | | | |
| bank settling after a code change | at most 0.5% | 0.028% | 0.017% | 0.013% | 0.031% |
| div_out against the tank's carrier | at most 0.5% | 0.005% | 100% (missed) | 100% (missed) | 0.009% |
| prescaler speed, missed or extra edges | 0 | 96 (missed) | 321 (missed) | 252 (missed) | 96 (missed) |
| counter division errors | 0 | 1 (missed) | 7 (missed) | 7 (missed) | 0 |
| counter last errors | 0 | 14 (missed) | 28 (missed) | 28 (missed) | 14 (missed) |
| counter preset after a wrap | 0 | 0 | 0 | 0 | 0 |
| bias start-up, pulses of 4 | 4 | 4 | 4 | 4 | 4 |
| bias settling to 2% | at most 4 ns | 2.31 ns | 1.68 ns | 2.54 ns | 3.59 ns |
| driver swing, 0.5 and 0.8 V tank | at least 240 mV | 256 mV | 275 mV | 237 mV (missed) | 246 mV |
| tx_core DRC, LVS, code-0 carrier of the core alone | 0 errors, match, at least 4.75 GHz | pass, 4.84 GHz | 4.82 GHz | 4.80 GHz | 4.87 GHz | | | |

The whole sign-off run took 52 minutes on 8 cores and 286 CPU minutes (user 17155 s), against a budget of 150. The range and trim benches now run with a 4 ps step limit, because a 10 ps limit read the carrier 0.3 to 0.7% low (design notes 7.10), and a trim at a working corner takes about 30 CPU minutes.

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
