* Input-referred noise over 100 Hz to 10 MHz; takes the output node out and the input source vcmsrc
noise v(out) vcmsrc dec 20 100 10meg 1
setplot noise2

* input-referred through the nominal gain of 5
if onoise_total > 0
  let input_uv = 1e6*onoise_total/5
  echo "input_uv = $&input_uv"
else
  echo "noise: no output noise"
end
