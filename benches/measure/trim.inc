* Trim span and the worst DNL step; takes the vector level, the output at codes 0 to 255
let up = level[255] - level[128]
let down = level[128] - level[0]
let up_mv = up * 1e3
let down_mv = down * 1e3
let span_mv = up_mv
if down_mv < up_mv
  let span_mv = down_mv
end
let lsb = (level[255] - level[0]) / 255
let dnl_lsb = 0
let step = 0
while step < 255 and lsb > 0
  let dnl = abs((level[step + 1] - level[step]) / lsb - 1)
  if dnl > dnl_lsb
    let dnl_lsb = dnl
  end
  let step = step + 1
end
if minimum(level) > 0.2 and maximum(level) < 0.8 and lsb > 0
  echo "up_mv = $&up_mv"
  echo "down_mv = $&down_mv"
  echo "span_mv = $&span_mv"
  echo "dnl_lsb = $&dnl_lsb"
else
  echo "trim: output out of range at the corner's temperature"
end
