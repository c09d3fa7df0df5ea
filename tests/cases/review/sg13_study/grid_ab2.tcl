# ----------------------------------------------------------------------------
# grid_ab2.tcl  second search grid of attempts (a) and (b)
# ----------------------------------------------------------------------------

set base [dict create input p boost_fold 1 boost_src 0 margin_src 0.05 margin_tail 0.1 margin_sink 0.1 \
    roles [dict create pair {p 0.5 14} sink {n 1 12} casf {n 0.5 22} boostf {n 1 22} \
    loadf {p 2 10} psrc {p 2 22} cass {p 0.25 22} tsrc {p 2 16} tcas {p 0.5 18}]]
set axes {
    roles.psrc   {{p 1 22} {p 2 22} {p 4 22}}
    roles.cass   {{p 0.18 22} {p 0.25 22} {p 0.35 22}}
    roles.sink   {{n 1 10} {n 1 12}}
    roles.boostf {{n 1 20} {n 1 22} {n 2 24}}
    fold         {1.0 0.67 0.5}
}
