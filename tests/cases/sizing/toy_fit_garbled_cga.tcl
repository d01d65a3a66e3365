# cga carries a unit at L = 2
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
            0.5 {n 1.5 n_slope 1.4 ispec 1e-7 vt0 0.5 cga 4e-3 cga_exponent 0 ic_range {0.01 10}}
            2.0 {n 1.5 n_slope 1.4 ispec 1e-7 vt0 0.5 cga 4e-3F cga_exponent 0 ic_range {0.01 10}}
        }
    }
}
