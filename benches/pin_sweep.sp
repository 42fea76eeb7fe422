* pin_sweep: PCE against PIN of rect3 into 100 kOhm

Xdut rfp rfn vout 0 rect3
RL vout 0 100k

* staircase drive, each source adding one step's change from its start
VP1 rfp p1 sin(0 0 900meg 0)
VP2 p1 p2 sin(0 0 900meg 0)
VP3 p2 p3 sin(0 0 900meg 0)
VP4 p3 p4 sin(0 0 900meg 0)
VP5 p4 p5 sin(0 0 900meg 0)
VP6 p5 p6 sin(0 0 900meg 0)
VP7 p6 p7 sin(0 0 900meg 0)
VP8 p7 p8 sin(0 0 900meg 0)
VP9 p8 p9 sin(0 0 900meg 0)
VP10 p9 p10 sin(0 0 900meg 0)
VP11 p10 0 sin(0 0 900meg 0)
VN1 rfn n1 sin(0 0 900meg 0)
VN2 n1 n2 sin(0 0 900meg 0)
VN3 n2 n3 sin(0 0 900meg 0)
VN4 n3 n4 sin(0 0 900meg 0)
VN5 n4 n5 sin(0 0 900meg 0)
VN6 n5 n6 sin(0 0 900meg 0)
VN7 n6 n7 sin(0 0 900meg 0)
VN8 n7 n8 sin(0 0 900meg 0)
VN9 n8 n9 sin(0 0 900meg 0)
VN10 n9 n10 sin(0 0 900meg 0)
VN11 n10 0 sin(0 0 900meg 0)

.options method=gear klu

.control
set num_threads=1

* amplitude a pin of each step, from the top down
compose amplitude values 3.0 2.4 1.8 1.3 1.0 0.8 0.65 0.55 0.48 0.42 0.37
let frequency = 900e6
let cycles = 100
let spacing = 0.5u
let window = cycles / frequency

* step lengths in whole multiples of 10 ns, nine cycles
* Each source starts on a whole cycle, so that its sine adds in phase,
* and its start prints exactly when substituted into alter.
let shortest = 1.12u
let chunk = 0.2u
let chunks = 40
let rload = 100e3

echo "frequency $&frequency" > pin_sweep.steps
echo "rload $&rload" >> pin_sweep.steps
echo "cycles $&cycles" >> pin_sweep.steps
echo "spacing $&spacing" >> pin_sweep.steps

* run each step in chunks until its three windows settle
* A stop is never deleted, because delete all would drop the save list too
* and keep every node of the extracted netlist.
* This test only decides when a step ends; the post script judges every
* step again on its own.  The sweep ends with the first settled step
* under 20% that follows one over 20%, or under a quarter of the best
* PCE, or with a step that has not settled in its last chunk, which the
* post script then refuses.
save v(rfp) v(rfn) i(vp1) i(vn1) v(vout) v(xdut.hi1) v(xdut.hi2) v(xdut.x1.g1) v(xdut.x1.g2) v(xdut.x2.g1) v(xdut.x2.g2) v(xdut.x3.g1) v(xdut.x3.g2)
let k = 0
let start = 0
let above = 0
let best = 0
let done = 0
while done = 0
  let index = k + 1
  let rise = amplitude[k]
  if k > 0
    let rise = amplitude[k] - amplitude[k - 1]
  end
  let fall = -rise
  let level = amplitude[k]
  alter vp$&index sin = [ 0 $&rise 900meg $&start ]
  alter vn$&index sin = [ 0 $&fall 900meg $&start ]
  let finish = start + shortest
  let count = 0
  let settled = 0
  while settled = 0
    stop when time = $&finish
    if k = 0 & count = 0
      tran 20p 120u 0 20p uic
    else
      resume
    end
    let count = count + 1

    * judge VOUT and every gate bias over the three windows
    let w1 = finish - window - 2 * spacing
    let w2 = w1 + window
    let w3 = finish - window - spacing
    let w4 = w3 + window
    let w5 = finish - window
    let w6 = finish - window / 2
    let b11 = v(xdut.hi1) - v(xdut.x1.g1)
    let b12 = v(xdut.hi1) - v(xdut.x1.g2)
    let b21 = v(xdut.hi2) - v(xdut.x2.g1)
    let b22 = v(xdut.hi2) - v(xdut.x2.g2)
    let b31 = v(vout) - v(xdut.x3.g1)
    let b32 = v(vout) - v(xdut.x3.g2)
    let vo = v(vout)
    let settled = 1
    let q = 0
    foreach name vo b11 b12 b21 b22 b31 b32
      let m1 = 1e30
      meas tran m1 avg $name from=$&w1 to=$&w2 > /dev/null
      meas tran m2 avg $name from=$&w3 to=$&w4 > /dev/null
      meas tran m3 avg $name from=$&w5 to=$&finish > /dev/null
      meas tran h1 avg $name from=$&w5 to=$&w6 > /dev/null
      meas tran h2 avg $name from=$&w6 to=$&finish > /dev/null
      if m1 = 1e30
        echo "pin_sweep: $name cannot be measured, the sweep ends"
        let done = 1
      end
      let tolerance = 5m
      if q = 0
        let tolerance = 0.002 * abs(m3)
        let out = m3
      end
      let q = q + 1

      * the post script's rule: series, turn back, slope in the last window
      let d1 = m2 - m1
      let d2 = m3 - m2
      let change = h2 - h1
      let floor = tolerance / 100
      if abs(d1) >= floor | abs(d2) >= floor | abs(change) >= floor
        if d1 = 0
          let settled = 0
        else
          let ratio = d2 / d1
          let turned = 0
          if ratio < 0 | (abs(change) >= floor & change * d2 < 0)
            let turned = 1
          end
          if abs(ratio) >= 1 | (turned = 1 & abs(d2) >= tolerance / 10)
            let settled = 0
          else
            let constant = spacing
            let remaining = abs(d2)
            if ratio > 0
              let constant = spacing / ln(1 / ratio)
              let remaining = abs(d2 * ratio / (1 - ratio))
            end
            let slope = abs(change) / (window / 2) * constant
            if slope > remaining
              let remaining = slope
            end
            if remaining >= tolerance
              let settled = 0
            end
          end
        end
      end
    end
    if done = 1
      let settled = 1
    end
    if settled = 0
      if count >= chunks
        let settled = 1
        let done = 1
      else
        let finish = finish + chunk
      end
    end
  end

  * note the step and find its PCE
  echo "step $&index $&level $&start $&finish" >> pin_sweep.steps
  let p = v(rfp) * (-i(vp1)) + v(rfn) * (-i(vn1))
  meas tran pin avg p from=$&w5 to=$&finish > /dev/null
  let pce = 100 * out * out / rload / pin
  echo "pin_sweep: step $&index, $&level V, $&count chunks, PCE $&pce %"
  if pce > 20
    let above = 1
  end
  if pce > best
    let best = pce
  end
  let start = finish
  let k = k + 1
  if k >= length(amplitude) | (above = 1 & pce < 20) | pce < best / 4 | finish > 100u
    let done = 1
  end
end

* write the waveforms for the post script
let vrfp = v(rfp)
let vrfn = v(rfn)
let irfp = -i(vp1)
let irfn = -i(vn1)
let vout = v(vout)
let bias_s1_g1 = v(xdut.hi1) - v(xdut.x1.g1)
let bias_s1_g2 = v(xdut.hi1) - v(xdut.x1.g2)
let bias_s2_g1 = v(xdut.hi2) - v(xdut.x2.g1)
let bias_s2_g2 = v(xdut.hi2) - v(xdut.x2.g2)
let bias_s3_g1 = v(vout) - v(xdut.x3.g1)
let bias_s3_g2 = v(vout) - v(xdut.x3.g2)
set filetype=binary
write pin_sweep.raw vrfp vrfn irfp irfn vout bias_s1_g1 bias_s1_g2 bias_s2_g1 bias_s2_g2 bias_s3_g1 bias_s3_g2
rusage all > pin_sweep.rusage
.endc
.end
