* Unity-gain crossing of one phase; takes the complex loop gain tloop against frequency and the variables code and s
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let freq = real(frequency)
let npts = length(tmag)
let k = 1
let found = 0
while k < npts
  if found = 0 and tmag[k] < 1 and tmag[k-1] >= 1
    let w = (ln(tmag[k-1]))/(ln(tmag[k-1]) - ln(tmag[k]))
    let phu = tphase[k-1] + w*(tphase[k] - tphase[k-1])
    let fu = 1e-6*exp(ln(freq[k-1]) + w*(ln(freq[k]) - ln(freq[k-1])))
    let found = 1
  end
  let k = k + 1
end
if found = 0
  echo "loop: no unity-gain crossing"
  quit 1
end
let margin = 180 + phu
let gdc = tmag[0]
if $code = 128
  if $s = 1
    echo "pm_phi1_deg = $&margin"
    echo "ugf_phi1_mhz = $&fu"
    echo "loop_gain_phi1 = $&gdc"
  else
    echo "pm_phi2_deg = $&margin"
    echo "ugf_phi2_mhz = $&fu"
    echo "loop_gain_phi2 = $&gdc"
  end
end

* worst of this code's phases
if $?codeworst = 0
  set codeworst = 180
end
let cw = $codeworst
if margin < cw
  set codeworst = "$&margin"
end
