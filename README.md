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

RESULTS_TABLE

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
