Loop measure: one pole times a delay, a margin for each code and phase
.option num_threads=1
vin in 0 dc 0 ac 1
rin in 0 1k

* Each loop gain is a0/(1 + jf/10 kHz) exp(-j 2 pi f tau). The worst phase comes second at
* code 0 and first at code 128, and code 128 is the worst code.
.control
foreach code 0 128 255
  foreach s 1 0
    ac dec 40 1k 1g
    let a0 = 1000
    let tau = 4n
    if $code = 0
      let tau = 6n
      if $s = 0
        let tau = 8n
      end
    end
    if $code = 128
      let tau = 10n
      if $s = 0
        let a0 = 200
      end
    end
    if $code = 255 and $s = 0
      let tau = 3n
    end
    let tloop = a0/(1 + j(frequency/10k))*exp(-j(2*pi*frequency*tau))
    .include ../../../benches/measure/loop_crossing.inc
    destroy $curplot
  end
  .include ../../../benches/measure/loop_worst.inc
end
.include ../../../benches/measure/loop_result.inc
.endc
.end
