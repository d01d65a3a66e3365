# A made-up fit for known answers: the same values at both lengths, cgg per area
# independent of IC, and a channel without noise (n_slope 0), so that the sinks
# alone set the optimum.
set ekv_fit {
    device toy
    corner tt
    temp 27
    vsd {0.4 0.9}
    lengths {
        0.5 {n 1.5 ispec 1e-7 vt0 0.5 cga 4e-3}
        2.0 {n 1.5 ispec 1e-7 vt0 0.5 cga 4e-3}
    }
    bulk_on_source {
        lengths {
            0.5 {n 1.5 n_slope 0 ispec 1e-7 vt0 0.5 cga 4e-3 cga_exponent 0 ic_range {0.01 10}}
            2.0 {n 1.5 n_slope 0 ispec 1e-7 vt0 0.5 cga 4e-3 cga_exponent 0 ic_range {0.01 10}}
        }
    }
}
