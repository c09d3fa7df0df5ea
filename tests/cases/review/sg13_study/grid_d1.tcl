# ----------------------------------------------------------------------------
# grid_d1.tcl   search grid of attempt (d), NMOS side boosted
# ----------------------------------------------------------------------------

set base [dict create input n boost_fold 0 boost_src 1 margin_src 0.08 margin_tail 0.1 margin_sink 0.08 \
    roles [dict create pair {n 0.5 14} sink {p 1 14} casf {p 0.25 22} \
    psrc {n 1 12} cass {n 0.5 22} boosts {n 1 22} loads {p 2 10} tsrc {n 1 16} tcas {n 0.5 18}]]
set axes {
    roles.pair   {{n 0.5 14} {n 1 14} {n 2 14}}
    roles.sink   {{p 1 14} {p 2 18} {p 2 22}}
    roles.casf   {{p 0.13 22} {p 0.18 22} {p 0.25 22} {p 0.35 22}}
    margin_sink  {0.05 0.08}
    roles.cass   {{n 0.5 22} {n 1 22}}
}
