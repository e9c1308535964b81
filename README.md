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

RESULTS_TABLE

## Setting up

The project needs the `signoff` command, ngspice with XSPICE and d_cosim, xschem, Icarus Verilog and
the SKY130 PDK under `PDK_ROOT`, as installed on the project's machines, and the Python packages in
`requirements.txt` (`python3 -m pip install -r requirements.txt`). Only a `signoff run` that ends in
SIGNOFF PASS is signed off.

Run the main job, the eight phase words over the band at one corner:

    make states CORNER=ss VDD=1.62 TEMP=-40

Pass the tests:

    make test

`.ci/run` builds everything from source, runs `make test` and `signoff run` on each configuration in
`signoff/`, and prints the open items of `signoff/pending`.

## Layout of the repository

The table lists where each part of the design is kept.

| Folder        | Contents                                                                  |
|---------------|---------------------------------------------------------------------------|
| `xschem/`     | leaf cells: the three bit cores, gain stage, bias generator, gate driver  |
| `spice/`      | SPICE above the leaves: inductor model, bits, top macro, d_cosim wrapper  |
| `rtl/`        | wake-up sequencer                                                         |
| `benches/`    | ngspice testbenches                                                       |
| `indigo_vane/`| measurement scripts and the bit optimiser                                 |
| `signoff/`    | sign-off configurations, locked limits, open items                        |
| `tests/`      | measurement tests, sequencer testbench, planted faults                    |
| `doc/`        | design review findings and design notes                                   |
