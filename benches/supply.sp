* supply.sp: quiescent current of the DAC buffer as a unity-gain follower at three output levels
* ----------------------------------------------------------------------------
* supply.sp        buffer supply current with no load current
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
* Supply current at each level
* ----------------------------------------------------------------------------

.control
set num_threads=1

let half = 0.5*@vsup[dc]
let high = @vsup[dc] - 0.3
set levels = ( 0.3 $&half $&high )

* A lone op holds only while every node of the buffer has a DC path. A node
* between a nulling resistor and its capacitor let it land on false roots.
foreach level $levels
  alter vin dc = $level
  op
  let iq_ua = -1e6*i(vsup)
  print iq_ua
end
.endc

.end
