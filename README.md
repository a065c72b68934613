<!--
  README.md   lucid-burst burst transmitter macro
-->

# lucid-burst

lucid-burst is a carrier-burst transmitter macro for impulse-radio UWB ranging on IHP SG13G2. It sends bursts of exactly N carrier cycles (N even, 4 to 16) at a trimmed carrier between 3.25 and 4.75 GHz into a 50 ohm differential antenna. Its own LC VCO is the time base: the burst ends when a counter of carrier cycles reaches N, so the main lobe is 2f0/N with no frequency reference. Every circuit is hand-written SPICE on the kit's sg13_lv devices, and the pulse sequencer is SystemVerilog synthesised onto sg13g2_stdcell.

## 1. Block diagram

The tank's buffered carrier clocks the prescaler and the stop sampler. The counter raises `last` two carrier periods before the end, and the stop sampler then shunts the tank on edge N.

```
             vdda (centre tap)
                 |
          tank_inductor (3.0 nH diff, Q 10 at 4 GHz, lumped)
           tank_p | tank_n
   - - - - - - - -+- - - - - - - - - - - - - - - - - - - -   tx_core
  | vco: pair, tail enable, PMOS shunt, kick pair         |
  | capacitor_bank (6 bit, differential MIM switching)    |
  | tank_buffer -> prescaler (TSPC /2, preset) -> ck2     |-----> counter -> div_out
  | stop_latch (armed = last & !ck2) <- last -------------|<----- last
   - - - - - - - - - - - - - - - - - - - - - - - - - - - -
        | tank_p/n                   | shunt, tail_en, done
        v                            v
  driver (AC-coupled pre-driver,     sequencer (sg13g2_stdcell)
  diff pair, rppd loads) -> ant      clk, tx_req -> bias_en, run
  bias_dac (2 bit) -> VCO tail, nbias for driver and buffer
```

## 2. Results

The table gives each row of the specification with its limit and the figure measured on the schematic (no layout is drawn yet) by the named bench in ngspice 45, at typical (tt, 1.20 V, 27 C) and, where run, at the other corners. Rows not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| whole_typ, pulse errors in 40 pulses | 0 | 0 (40 sent, 37 min on one core) | | | | whole_typ |
| whole_corners, pulse errors in 6 pulses | 0 | 0 | 6 | 6 | 0 | whole_corners |
| power at 10 MP/s, N = 16, 4.0 GHz | at most 3.2 mW | 2.88 mW | | | | power |
| cycles, N = 4, 8, 16 at cap 0 and 63 | 0 errors | 77 (cap 0 misses the stop; cap 63 exact) | 106 | 106 | 0 | burst |
| ringdown after the shunt | at most 1 period | 0.77 | 0.49 | 0.46 | 0.19 | burst |
| cycles under mismatch, 10 samples at tt | 0 errors | 77 in every sample (cap 0) | | | | burst |
| range_high, code 0 | at least 4.75 GHz | 4.94 | 4.89 | 4.87 | 4.98 | range |
| range_low, code 63 | at most 3.25 GHz | 2.99 | 2.87 | 2.87 | 3.12 | range |
| trim accuracy, 3.5, 4.0, 4.5 GHz | at most 1% | 0.37% | no figure (div_out flat) | no figure (div_out flat) | 6.1% (div_out reads carrier/18 at 3.5 GHz) | trim |
| swing at the trimmed codes | at least 200 mV | 238 mV | no figure | no figure | 224 mV | trim |
| startup, release to 80% | at most 1 ns | 0.30 ns | 1.81 ns | 2.36 ns | 0.22 ns | startup |
| model main-lobe bandwidth | within 10% | not built | | | | |
| phase spread at 4.0 GHz (stretch), 10 mismatch samples | under 5 deg | 0.05 to 10.1 deg (the first pulse after power-up is up to 10 deg early) | | | | phase |

## 3. Set-up

Two commands serve a fresh clone on this machine (ngspice 45, Yosys with read_slang, tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer netlist and runs the main job, the whole circuit at typical, printing the pulses it sent |
| `make test` | builds everything, runs the Tcl unit tests and then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages it needs, then runs `make test` and prints `signoff/pending`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and CI runs it whole on every configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met with its best figure and every part of the specification not yet built. The limits are the specification's and are kept in `signoff/lucid_burst.limits.toml`, an exact copy of the locked file.

## 5. Repository

Each folder holds one kind of file.

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the Tcl scripts that turn their vectors into figures |
| `tools/` | measurement procedures, the production trim, netlist conversion of the sequencer |
| `rtl/`, `flow/` | sequencer SystemVerilog and its synthesis script |
| `signoff/` | limits, configuration and the pending list |
| `tests/` | tcltest tests and their cases |
| `doc/` | design review record and design notes |
