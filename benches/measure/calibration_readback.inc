* Ready time and read-back code where the run stopped on ready, left in tready and code; takes v(t0) to v(t7),
* tstop and vhalf
let last = length(time) - 1
let tready = time[last]
if tready > tstop - 1u
  echo "calibration: ready never rose"
  quit 1
end
echo "ready_s = $&tready"

let code = 0
let bit = 1
foreach node t0 t1 t2 t3 t4 t5 t6 t7
  let level = v($node)
  if level[last] > $&vhalf
    let code = code + bit
  end
  let bit = 2*bit
end
echo "readback_code = $&code"
