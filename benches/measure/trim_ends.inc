* Trim span from codes 0, 128 and 255 alone; takes the vector ends and the variables side and celsius
let span_end_mv = (ends[2] - ends[1]) * 1e3
if (ends[1] - ends[0]) * 1e3 < span_end_mv
  let span_end_mv = (ends[1] - ends[0]) * 1e3
end
if minimum(ends) > 0.2 and maximum(ends) < 0.8
  echo "span_{$side}_mv = $&span_end_mv"
else
  echo "trim: output out of range at $celsius C"
end
