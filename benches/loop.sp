Coetherm OTA loop gain in the reset and amplify configurations
.option num_threads=1
.include $ROOT/benches/include/loop_bench.inc

.control
set worst = 180
foreach code 0 128 255
  if $code = 0
    alterparam low7=0
    alterparam high=0
  end
  if $code = 128
    alterparam low7=0
    alterparam high=1
  end
  if $code = 255
    alterparam low7=1
    alterparam high=1
  end
  set codeworst = 180
  foreach s 1 0
    alterparam sel=$s
    reset
    op

    * loop gain by Middlebrook's voltage and current injections
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1k 1g
    let tv = -v(otaout)/v(out)
    set vplot = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1k 1g
    let ti = i(vprobe)/(1 - i(vprobe))
    let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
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
    let cw = $codeworst
    if margin < cw
      set codeworst = "$&margin"
    end
    destroy $vplot
    destroy $curplot
  end
  echo "pm_code{$code}_deg = $codeworst"
  let ww = $worst
  let cw = $codeworst
  if cw < ww
    set worst = "$codeworst"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
