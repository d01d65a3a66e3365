# A fit from before the pair's bulk went to its source
set ekv_fit {
    device toy
    corner tt
    temp 27
    vsd {0.4 0.9}
    lengths {
        0.5 {n 1.5 ispec 1e-7 vt0 0.5 cga 4e-3}
        2.0 {n 1.5 ispec 1e-7 vt0 0.5 cga 4e-3}
    }
}
