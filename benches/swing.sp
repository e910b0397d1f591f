* swing  open-loop gain of the follower over its output range
* ------------------------------------------------------------------
* Vshift lies in the loop between OUT and L1, so the loop holds OUT at
* vcm + Vshift.  L1 closes the loop for DC only and C1 ties INN to AC
* ground, so v(OUT) at 1 Hz for 1 V on INP is the open-loop gain.
* Each side is walked from vcm in strides of 320, 80 and 20 mV.  A
* stride that lands below 60 dB or past a rail is taken again from the
* last point above in the next finer stride, and the walk ends at the
* first 20 mV stride below 60 dB.  Only the points kept are written.
* The point at vcm is kept whatever it reads and the walk goes on past
* it, so a walk that starts below 60 dB still writes two points.
* ------------------------------------------------------------------

* Every operating point is found by gmin stepping from zero with a
* 1 Tohm shunt on every node, as in the sizing.  Newton from the junction
* guesses can settle in the negative-resistance region of the Rc body
* model: the swing walk at ff_125_3v0 without these settings (OUT at
* 2.68 V) and the icmr walk at ff_m40_3v0 with the shunt alone (INP at
* 2.08 V) each found a point with cm tens of volts outside the rails.
* Even so the swing walk at ff_125_3v6 found one at 2.28 V.  A point whose
* supply current lies outside 10 uA to 1 mA, or whose gain is below -40 dB,
* is solved again, first with ngspice's Newton iteration ahead of its gmin
* stepping and then by spice3 gmin stepping in ten steps.  At the crossing
* corner ff_m40_3v0_rchigh with INP at 2.06 V, gmin stepping alone left cm
* at 40 V and spice3 gmin stepping at 11 mV with a gain of -345 dB, and
* only the first retry found the working point.
.option rshunt=1e12 noopiter

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin INP 0 dc {vcm} ac 1
X1 VDD VSS INP INN OUT opamp
CL OUT 0 {cl}
Vshift OUT shifted dc 0
L1 shifted INN 1G
C1 INN 0 1

* DC readers: Vread has no DC, so the AC output of each B source is the
* DC operating point of the quantity it multiplies
Vread read 0 dc 0 ac 1
Bout out_dc 0 v = v(OUT) * v(read)
Bsupply supply_dc 0 v = -i(Vdd) * 1e6 * v(read)

.control
let floor = 60
let top = @vdd[dc]
let middle = @vin[dc]

setplot const
compose strides values 0.32 0.08 0.02
let outs = vector(200)
let gains = vector(200)
let supplies = vector(200)
let gain = 0
let out_level = 0
let supply = 0
let tries = 0
let working = 0

* up from vcm, then down
let pass = 0
dowhile pass < 2
  let sense = 1 - 2 * pass
  let level = 0
  let kept = 0
  let next = 0
  let count = 0
  let walking = 1
  dowhile walking = 1 & count < 200
    let target = middle + sense * next
    let gain = floor - 1
    if target <= top & target >= 0
      alter vshift dc = sense * next
      let tries = 0
      let working = 0
      dowhile working = 0 & tries < 3
        if tries = 1
          option noopiter=0
        end
        if tries = 2
          option noopiter=1 gminsteps=10
        end
        ac lin 1 1 1
        let gain = vdb(out)
        let out_level = real(v(out_dc))
        let supply = real(v(supply_dc))
        destroy all
        if supply > 10 & supply < 1000 & gain > -40
          let working = 1
        end
        let tries = tries + 1
      end
      option noopiter=1 gminsteps=1
    end
    if gain < floor & count > 0 & level < 2
      let level = level + 1
      let next = kept + strides[level]
    else
      if target <= top & target >= 0
        let outs[count] = out_level
        let gains[count] = gain
        let supplies[count] = supply
        let count = count + 1
      end
      if gain < floor & count > 1
        let walking = 0
      else
        let kept = next
        let next = kept + strides[level]
      end
    end
  end

  setplot new
  let step = vector(count)
  let out_v = const.outs[0,count-1]
  let gain_db = const.gains[0,count-1]
  let supply_ua = const.supplies[0,count-1]
  setscale step
  set wr_singlescale
  set wr_vecnames
  if pass = 0
    wrdata swing_up.txt out_v gain_db supply_ua
  else
    wrdata swing_down.txt out_v gain_db supply_ua
  end
  destroy all
  let pass = pass + 1
end
.endc
.end
