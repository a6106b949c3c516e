* record: writes the vectors named in settle_vectors to the file settle_file on an even time step
* The record ends at the transient's last stop, and linearize pads to the deck's stop time, so the
* even copy is cut at that stop into a plot of its own.

.control
linearize $settle_vectors
set even = $curplot
let points = floor(stop_time/step + 1e-9) + 1
setplot new
let points = {$even}.points
let time = {$even}.time[0, points - 1]
setscale time
foreach name $settle_vectors
  let whole = {$even}.$name
  let $name = whole[0, points - 1]
end
unlet whole
set wr_singlescale
set wr_vecnames
wrdata $settle_file $settle_vectors
.endc
