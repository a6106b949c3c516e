* settle: transient of the whole-circuit testbenches, run until the loops have settled
* The record grows two cycles at a time from cycle 16 until eight cycles follow the last one whose
* larger ripple line tops 100 uV, with one to spare, and ends at 48 cycles in any case. It leaves
* vout, track0 and vdd in the record; benches/record.spice then writes the deck's vectors, and
* benches/post.py reads the last eight cycles as the ripple window.

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd)

let cycle = 4u
let clock = 62.5n
let tail = 1.2u
let step = 2n
let limit = 100u
let gain = 100
let last = 16
let most = 48
let stop_time = last*cycle + tail
stop when time > $&stop_time
tran 2n 193.2u 0 10n
set record = $curplot

let done = 0
while done lt 1
  if last ge most
    let done = 1
  else
    * window means over a copy of the record with an even time step
    let vout = v(outp) - v(outn)
    let track0 = v(xdut.track0)
    linearize vout track0
    set even = $curplot
    * first fall of track0, found without a measure so that nothing is printed as a figure
    let points = length(track0)
    let below = track0 lt 0.8
    let rise = below[1, points - 1] - below[0, points - 2]
    let marks = (rise gt 0.5)*(points - vector(points - 1))
    if vecmax(marks) lt 1
      echo "error: no phase-1 hold in the record"
      quit 1
    end
    let first_hold = time[points - vecmax(marks) + 1]
    let window = first_hold - 3.5*clock
    let number = floor(window/cycle + 1e-9) + 1
    let settled_from = number
    while number le last
      let index = floor(window/step + 0.5)
      let span = floor(cycle/4/step + 0.5)
      let v1 = mean(vout[index, index + span - 1])
      let v2 = mean(vout[index + span, index + 2*span - 1])
      let v3 = mean(vout[index + 2*span, index + 3*span - 1])
      let v4 = mean(vout[index + 3*span, index + 4*span - 1])
      let fspin = sqrt((v1 - v3)^2 + (v2 - v4)^2)/2/gain
      let fspin2 = abs(v1 - v2 + v3 - v4)/4/gain
      if fspin gt limit or fspin2 gt limit
        let settled_from = number + 1
      end
      let window = window + cycle
      let number = number + 1
    end
    setplot $record
    let settled_from = {$even}.settled_from
    destroy $even
    if last ge settled_from + 8
      let done = 1
    else
      let last = last + 2
      let stop_time = last*cycle + tail
      delete all
      stop when time > $&stop_time
      resume
    end
  end
end

let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
.endc
