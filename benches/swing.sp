* swing.sp: output range of the DAC buffer follower where its gain is within 0.1% of unity
* ----------------------------------------------------------------------------
* swing.sp         buffer output swing from the follower gain
* ----------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd = 3.3

* ----------------------------------------------------------------------------
* Follower and load
* ----------------------------------------------------------------------------

vsup    vdd   0     {vdd}
vin     inp   0     dc 0
emid    mid   0     vdd  0  0.5
rload   out   mid   10k
cload   out   mid   20p
xdut    inp   out   out  vdd  0  dac_buffer

* ----------------------------------------------------------------------------
* Edges of the unity-gain region
* ----------------------------------------------------------------------------

* Under ngbehavior=hs every DC sweep point gets its own operating point
* search, so a point costs as much as an op. Only the points near each edge
* are solved, on the grid of a full 2 mV sweep from 0 V. The gain at a grid
* point is the central difference of its two neighbours, one-sided at a rail,
* as deriv gives it on the full sweep, so the edges are those of the full
* sweep. Distances below count grid steps in from the rail.

.control
set num_threads=1

let supply = @vsup[dc]
let limit  = 1e-3
let step   = 0.002
let last   = floor(supply/step + 0.5)
let start  = floor(0.5*last)

setplot new
set store = $curplot
compose walk values 512 256 128 64 32 16 8 4 2 1 0
let grid_in  = step*vector(last + 1)
let grid_out = 0*vector(last + 1)
let known    = 0*vector(last + 1)
let edge     = 0*vector(2)
let broken   = 0
let lost     = 0

* region at mid-supply
let level = start*step
alter vin dc = $&level
tf v(out) vin
set result = $curplot
setplot $store
let centre = abs({$result}.transfer_function - 1)
destroy $result
if centre gt limit
  let lost = 1
end

foreach side 0 1
  if (broken eq 0) and (lost eq 0)
    let rail = 0
    let sign = 1
    if $side eq 1
      let rail = last
      let sign = -1
    end
    let middle = abs(start - rail)

    * coarse walk and bisection
    * A gain dip between two probes of the walk is not seen.
    let inner = middle
    let outer = -1
    let index = 0
    let searching = 1
    while searching
      let target = -1
      if outer lt 0
        while (target lt 0) and (index lt length(walk))
          if walk[index] lt inner
            let target = walk[index]
          end
          let index = index + 1
        end
      else
        if inner - outer gt 2
          let target = floor(0.5*(inner + outer))
        end
      end

      if target lt 0
        let searching = 0
      else
        let level = (rail + sign*target)*step
        alter vin dc = $&level
        tf v(out) vin
        set result = $curplot
        setplot $store
        let miss = abs({$result}.transfer_function - 1)
        destroy $result
        if miss gt limit
          let outer = target
        else
          let inner = target
        end
      end
    end

    * walk on the grid
    * The exact gain of a probe can differ from the grid difference next to
    * the edge, so the walk heads inward (-1) to the last point inside where
    * the first point tested is outside, and outward (1) otherwise.
    let near = outer - 1
    if near lt 0
      let near = 0
    end
    let far = inner + 1
    let cursor = inner
    let heading = 0
    let deciding = 1
    while deciding
      let nearest = cursor - 1
      let farthest = cursor + 1
      if cursor eq 0
        let nearest = 0
        let farthest = 2
      end
      if (heading eq 0) and (near lt nearest)
        let nearest = near
      end
      if (heading eq 0) and (far gt farthest)
        let farthest = far
      end

      * unsolved points
      let first = -1
      let final = -1
      let distance = nearest
      while distance le farthest
        if known[rail + sign*distance] eq 0
          if first lt 0
            let first = distance
          end
          let final = distance
        end
        let distance = distance + 1
      end

      * A one-point sweep gives scalars, which cannot be indexed, so every
      * sweep takes at least two points.
      if (first ge 0) and (first eq final)
        if (heading lt 0) or (first eq 0)
          let final = first + 1
        else
          let first = first - 1
        end
      end

      * solve them, and reject false roots
      if first ge 0
        let from = rail + sign*first
        let to   = rail + sign*final
        if from gt to
          let from = rail + sign*final
          let to   = rail + sign*first
        end
        let lower = from*step
        let upper = to*step
        dc vin $&lower $&upper $&step
        set result = $curplot
        setplot $store
        let count = length({$result}.v(out))
        if count ne to - from + 1
          let broken = 1
        end
        let j = 0
        while (j lt count) and (broken eq 0)
          let k = from + j
          let grid_in[k]  = {$result}.v(inp)[j]
          let grid_out[k] = {$result}.v(out)[j]
          let known[k]    = 1
          let current     = abs({$result}.i(vsup)[j])
          if (grid_out[k] lt -0.1) or (grid_out[k] gt supply + 0.1) or (current gt 0.01)
            let broken = 1
          end
          let j = j + 1
        end
        destroy $result
      end

      * gain error at the cursor
      if broken ne 0
        let deciding = 0
      else
        let k = rail + sign*cursor
        if cursor eq 0
          let slope = (-3*grid_out[k] + 4*grid_out[k+sign] - grid_out[k+2*sign])/(grid_in[k+2*sign] - grid_in[k])
        else
          let slope = (grid_out[k+1] - grid_out[k-1])/(grid_in[k+1] - grid_in[k-1])
        end
        let miss = abs(slope - 1)

        if miss gt limit
          let outside      = k
          let outside_miss = miss
          if heading gt 0
            let deciding = 0
          else
            let heading = -1
            let cursor  = cursor + 1
            if cursor ge middle
              let lost     = 1
              let deciding = 0
            end
          end
        else
          let inside      = k
          let inside_miss = miss
          if heading lt 0
            let deciding = 0
          else
            let heading = 1
            if cursor eq 0
              let outside  = -1
              let deciding = 0
            else
              let cursor = cursor - 1
            end
          end
        end
      end
    end

    * interpolated edge
    if (broken eq 0) and (lost eq 0)
      if outside lt 0
        let edge[$side] = grid_out[inside]
      else
        let t = (limit - inside_miss)/(outside_miss - inside_miss)
        let edge[$side] = grid_out[inside] + t*(grid_out[outside] - grid_out[inside])
      end
    end
  end
end

* A false root, a short sweep or no region at mid-supply prints nothing, and
* both rows fail on the missing figures.
if (broken eq 0) and (lost eq 0)
  let swing_low_v  = edge[0]
  let swing_high_v = supply - edge[1]
  print swing_low_v swing_high_v
end
.endc

.end
