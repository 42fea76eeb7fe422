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
VP11 p10 p11 sin(0 0 900meg 0)
VP12 p11 0 sin(0 0 900meg 0)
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
VN11 n10 n11 sin(0 0 900meg 0)
VN12 n11 0 sin(0 0 900meg 0)

.options method=gear klu

.control
set num_threads=1

* amplitude a pin of each step, from the top down
compose amplitude values 3.0 2.4 1.8 1.3 1.0 0.8 0.65 0.55 0.48 0.42 0.37
* one step above the top, taken second where the top step's PCE is
* within a point of 20%, so that a sweep whose top lies inside PR #1
* still brackets its upper edge
let higher = 3.75
let frequency = 900e6
let cycles = 100
let spacing = 0.5u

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
echo "probes bias_s1_g1 bias_s1_g2 bias_s2_g1 bias_s2_g2 bias_s3_g1 bias_s3_g2" >> pin_sweep.steps

shell rm -f pin_sweep.checks pin_sweep.verdict

* run each step in chunks until the post script finds it settled
* After every chunk the deck writes the waveforms and runs the post
* script's own settle test and PCE on the step so far, and reads its
* verdict back as a one-point plot, so that the deck and the post script
* cannot disagree on where a step settles.  A stop is never deleted,
* because delete all would drop the save list too and keep every node of
* the extracted netlist.  The sweep ends with the first settled step
* under 20% that follows one over 20%, or under a quarter of the best
* PCE, or with a step that has not settled in its last chunk, which the
* post script then refuses.  A check that gives no verdict ends the
* sweep with an error line, which the post script refuses.
save v(rfp) v(rfn) i(vp1) i(vn1) v(vout) v(xdut.hi1) v(xdut.hi2) v(xdut.x1.g1) v(xdut.x1.g2) v(xdut.x2.g1) v(xdut.x2.g2) v(xdut.x3.g1) v(xdut.x3.g2)
let k = 0
let index = 0
let previous = 0
let climb = 0
let start = 0
let above = 0
let best = 0
let done = 0
while done = 0
  * each step takes the next source in the chain
  let index = index + 1
  let level = amplitude[k]
  if climb = 1
    let level = higher
  end
  let rise = level - previous
  let fall = -rise
  alter vp$&index sin = [ 0 $&rise 900meg $&start ]
  alter vn$&index sin = [ 0 $&fall 900meg $&start ]
  let finish = start + shortest
  let count = 0
  let settled = 0
  while settled = 0
    stop when time = $&finish
    if index = 1 & count = 0
      tran 20p 120u 0 20p uic
      set tranplot = $curplot
    else
      resume
    end
    let count = count + 1

    * write the waveforms and let the post script judge the step so far
    let vrfp = v(rfp)
    let vrfn = v(rfn)
    let irfp = -i(vp1)
    let irfn = -i(vn1)
    let bias_s1_g1 = v(xdut.hi1) - v(xdut.x1.g1)
    let bias_s1_g2 = v(xdut.hi1) - v(xdut.x1.g2)
    let bias_s2_g1 = v(xdut.hi2) - v(xdut.x2.g1)
    let bias_s2_g2 = v(xdut.hi2) - v(xdut.x2.g2)
    let bias_s3_g1 = v(vout) - v(xdut.x3.g1)
    let bias_s3_g2 = v(vout) - v(xdut.x3.g2)
    set filetype=binary
    write pin_sweep.raw vrfp vrfn irfp irfn v(vout) bias_s1_g1 bias_s1_g2 bias_s2_g1 bias_s2_g2 bias_s3_g1 bias_s3_g2
    shell /usr/bin/python3 $ROOT/benches/pin_sweep.py --check $&start $&finish
    set verdict = 2
    set judged = 0
    load pin_sweep.verdict
    set verdict = $&verdict_settled
    set judged = $&verdict_pce
    setplot $tranplot
    let settled = $verdict
    let pce = $judged
    if settled = 2
      echo "error the settle check gave no verdict at step $&index, $&finish s" >> pin_sweep.steps
      echo "pin_sweep: the settle check gave no verdict, the sweep ends"
      let settled = 1
      let done = 1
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

  * note the step
  echo "step $&index $&level $&start $&finish" >> pin_sweep.steps
  echo "pin_sweep: step $&index, $&level V, $&count chunks, PCE $&pce %"
  if pce > 20
    let above = 1
  end
  if pce > best
    let best = pce
  end
  let start = finish
  let previous = level

  * after the step above the top, go on down the ladder; the sweep
  * cannot end on that step, which lies past the top of the ladder
  if climb = 1
    let climb = 2
    if finish > 100u
      let done = 1
    end
  else
    if index = 1 & pce > 19
      let climb = 1
    end
    let k = k + 1
    if k >= length(amplitude) | (above = 1 & pce < 20) | pce < best / 4 | finish > 100u
      let done = 1
    end
  end
end

* the last check wrote the waveforms of the whole run for the post script
rusage all > pin_sweep.rusage
.endc
.end
