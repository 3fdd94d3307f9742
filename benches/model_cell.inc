* MODEL TABLE OF THE CELL
* lone cell holding q at 0, bl, blb and wl at vdd, VCELL swept down from 1.8 V; the sweep
* carries each point's state into the next, so a cell that read disturb flips stays flipped
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
Vcell vcell 0 1.8
xcell bl blb wl vcell 0 rrm_cell6t
.nodeset v(xcell.q)=0 v(xcell.qb)=1.8

.control
set num_threads=1
dc vcell 1.8 0.5 -0.025
let i_read = -i(vbl)
let point = 0
dowhile point lt length(i_read)
  let cell_v = v(vcell)[point]
  let cell_i = i_read[point]
  echo "cell $&cell_v $&cell_i"
  let point = point + 1
end
* RUN TIME
echo "run time simulated none"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
