* ============================================================================
* stage.sp  gain stage alone at 2.4 GHz between 50 ohm ports
* ============================================================================

.include $ROOT/build/netlist/bias_gen.spice

vdd   vdd    0  {vdd}
ven   en     0  {vdd}
von   amp_on 0  {vdd}

xbias vdd 0 en ib bias_gen
xamp  in out vdd 0 ib amp_on en gain_stage

v1    in     0  dc 0 ac 1 portnum 1 z0 50
v2    out    0  dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 2.4g 2.4g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"
.endc
.end
