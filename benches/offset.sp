* offset.sp: input offset of the DAC buffer as a unity-gain follower at mid-supply
* ----------------------------------------------------------------------------
* offset.sp        buffer input offset at VDD/2
* ----------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd = 3.3

* ----------------------------------------------------------------------------
* Follower and load
* ----------------------------------------------------------------------------

* The load returns to the input, so it carries only offset/10 kohm.
vsup    vdd   0     {vdd}
vin     inp   0     dc 0.3
rload   out   inp   10k
cload   out   inp   20p
xdut    inp   out   out  vdd  0  dac_buffer

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------

.control
set num_threads=1

let half = 0.5*@vsup[dc]

* A lone op holds only while every node of the buffer has a DC path. A node
* between a nulling resistor and its capacitor let it land on false roots.
alter vin dc = $&half
op

let offset_mv = 1e3*(v(out) - v(inp))
print offset_mv
.endc

.end
