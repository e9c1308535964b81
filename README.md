<!-- ======================================================================= -->
<!-- README.md  indigo-vane phase shifter macro                               -->
<!-- ======================================================================= -->

# indigo-vane

indigo-vane is a 3-bit receive phase shifter macro with 45-degree steps for the beam-steering channel of
a 2.4 GHz phased-array radio in SKY130. Three passive high-pass/low-pass switched-filter bits (45, 180
and 90 degrees, in that order) are each switched by single series nfet_01v8 devices, and a
shunt-feedback cascode gain stage with a source-follower output recovers part of their loss. A beta
multiplier biases the gain stage, static CMOS drivers set the switch gates, and a SystemVerilog
sequencer brings the macro out of power-down with a defined wake-up. Source and load are 50 ohm.

```
             gh45 gl45          gh180 gl180         gh90 gl90
               |  |               |  |                |  |
 rfin ---[ bit45 ]--- n1 ---[ bit180 ]--- n2 ---[ bit90 ]--- n3 ---[ gain_stage ]--- rfout
               ^                  ^                   ^              ^     ^ amp_on
          [ gate_drv ]       [ gate_drv ]        [ gate_drv ]        | ib
               ^ d45              ^ d180              ^ d90      [ bias_gen ] <- bias_en
               +------------------+-------------------+------------+
                                [ wake_seq ]  <- clk rst_n en phase[2:0]   -> ready
```

State k is the phase word of value k (bit 2 is 180, bit 1 is 90 and bit 0 is 45 degrees). A bit at 0
selects its high-pass arm and a bit at 1 its low-pass arm, so state k adds 45k degrees of insertion
phase.

## Results

Every figure below comes from one `signoff run signoff/indigo_vane.toml` (and
`signoff run signoff/crossings.toml` for the crossing rows) at the five corners of the
specification: tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 105 C, high passives) and
ff_cold and ff_hot (1.98 V, -40 and 105 C, low passives). The three bit cores are simulated from
their Magic extraction (capacitance only), and the gain stage, bias generator and drivers from their
schematics, which signoff reports as "on the schematic". The Python model is not built yet. The
states and bits benches give the worse of the two switch modes that the source's DC level sets
(+1 uV and -1 uV). The worst value is given with the corner where it occurs.

| Figure                                         | Limit          | Worst      | Corner   | Status              |
|------------------------------------------------|----------------|------------|----------|---------------------|
| Peak phase error, 8 states, band, typical      | at most 22.5   | 2.43 deg   | tt       | met                 |
| Peak phase error, 8 states, band, every corner | at most 22.5   | 6.32 deg   | ss_hot   | met                 |
| RMS phase error, 8 states, band                | at most 5      | 3.80 deg   | ss_hot   | met, extracted cores |
| Amplitude variation across states              | at most 1.5    | 0.86 dB    | ss_hot   | met                 |
| S11, every state                               | at most -9.5   | -10.4 dB   | ss_hot   | met, extracted cores |
| S22, every state                               | at most -9.5   | -13.7 dB   | ff_cold  | met, extracted cores |
| S21, every state                               | at least -9    | -2.88 dB   | ff_hot   | met                 |
| Wake-up, enable to 0.5 dB and 2 degrees        | at most 500    | 336 ns     | ss_hot   | met                 |
| Power-down current, macro and sequencer, 1.0 to 2.0 us after en falls | at most 10 | 0.69 uA | ff_hot | met                 |
| Active power, macro and sequencer              | at most 15     | 14.38 mW   | tt       | met                 |
| Input P1dB (stretch)                           | at least -5    | -9.00 dBm  | ss_cold  | missed (-7.83 at tt) |
| Noise figure by .noise (stretch)               | at most 14     | 11.22 dB   | tt       | met                 |
| bit180 mismatch, sigma of 30 samples           | at most 1      | 0.065 deg  | tt       | met                 |
| Gain stage mu, 10 MHz to 20 GHz                | at least 1     | 1.0431     | ss_hot   | met                 |
| Bias start-up ratio                            | 0.95 to 1.05   | 0.99998    | ff_hot   | met                 |
| Sequencer testbench failures, reset unknowns   | 0              | 0, 0       |          | met                 |
| Model against transistors                      |                |            |          | not built yet       |
| Sequencer after routing: setup, hold slack     | at least 0     | 11.62, 0.161 ns | slow, fast | met            |
| Sequencer after routing: route violations      | 0              | 0          |          | met                 |
| Time from settled output to ready              | at least 0     | 63.8 ns    | ss_hot   | met                 |
| Word switching time, to 0.5 dB and 2 degrees   | at most 100    | 52.9 ns    | ss_hot   | met                 |
| Gain stage headroom over saturation, settled   | at least 0.05  | 0.090 V    | ss_cold  | met                 |
| Gain stage headroom at the three crossings     | at least 0.05  | 0.066 V    | ss_hot_plow | met              |
| Gain stage bias settling (g1, vb)              | at most 150    | 136 ns     | ss_cold  | met                 |
| Mute attenuation                               | at least 20    | 21.2 dB    | ss_hot   | met                 |
| Gain stage S11, typical and every corner       | -20 and -15    | -18.5, -13.2 dB | tt, ss_hot | open           |
| Bit return loss, typical and every corner      | -20 and -16    | -17.5, -15.5 dB | tt, ss_hot | open (bit45)   |
| bit180 step error                              | at most 2      | 2.04 deg   | ff_cold  | open                |

The power rows and the sequencer's flow rows come from `signoff sim` runs of the power, powerdown and
flow benches (design notes, section 20), in which the sequencer is its routed netlist on the kit's
transistor-level cells. The rows from the time to ready down are the project's own, taken from the
design budgets of the blocks. Each drawn core also passes a configuration of its own (`signoff/bit45_core.toml` and the
two others), with DRC in KLayout and Magic, LVS, and one row on the core alone. `make pex` prints
the states figures on the schematic and on the extracted cores side by side. `signoff/pending`
lists every open item with its reason, and `doc/design_notes.rst` records the design failures met on
the way, with the attempts made on each open row.

## Setting up

The project needs the `signoff` command, ngspice with XSPICE and d_cosim, xschem, Magic, Icarus
Verilog, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, and the SKY130 PDK under
`PDK_ROOT` (and KLayout for the pictures), as installed on the project's machines, and the Python
packages in `requirements.txt` (`python3 -m pip install -r requirements.txt`). Only a `signoff run`
that ends in SIGNOFF PASS is signed off.

Run the main job, the eight phase words over the band at one corner:

    make states CORNER=ss VDD=1.62 TEMP=-40

Draw the three bit cores (build/layout/, never committed), compare the states bench on their
extraction with the schematic, and redraw the pictures in `doc/`:

    make layout
    make pex CORNER=ss_hot
    make layout-png

Take the sequencer through the stock OpenROAD flow (build/flow/, never committed) and write its
routed netlist as a SPICE subcircuit on the kit's cells, which the power benches simulate:

    make flow
    make power
    make powerdown CORNER=ff_hot

Pass the tests:

    make test

`.ci/run` builds everything from source, runs `make test` and `signoff run` on each configuration in
`signoff/`, and prints the open items of `signoff/pending`.

## Layout of the repository

The table lists where each part of the design is kept.

| Folder        | Contents                                                                  |
|---------------|---------------------------------------------------------------------------|
| `xschem/`     | leaf cells: the three bit cores, gain stage, bias generator, gate driver  |
| `layout/`     | Magic script that draws the bit cores, and their picture script           |
| `spice/`      | SPICE above the leaves: inductor model, bits, top macro, d_cosim wrapper  |
| `rtl/`        | wake-up sequencer                                                         |
| `flow/`       | OpenROAD flow settings, constraints and run script of the sequencer       |
| `benches/`    | ngspice testbenches                                                       |
| `indigo_vane/`| measurement scripts, flow report reader, netlist converter, bit optimiser |
| `signoff/`    | sign-off configurations, locked limits, open items                        |
| `tests/`      | measurement tests, sequencer testbench, planted faults                    |
| `doc/`        | design review findings, design notes, pictures of the drawn cores         |
