# ----------------------------------------------------------------------------
# grid_f.tcl    trade grid of the unboosted PMOS side
# ----------------------------------------------------------------------------

set base [dict create input p boost_fold 1 boost_src 0 margin_src 0.05 margin_tail 0.1 margin_sink 0.08 \
    roles [dict create pair {p 0.35 22} sink {n 1 14} casf {n 0.5 22} boostf {n 1 22} \
    loadf {p 2 10} psrc {p 1.5 22} cass {p 0.35 22} tsrc {p 2 16} tcas {p 0.5 18}]]
set axes {
    roles.psrc   {{p 0.5 14} {p 0.5 22} {p 1 14} {p 1 18} {p 1 22} {p 1.5 22} {p 2 22} {p 4 22}}
    roles.cass   {{p 0.13 14} {p 0.13 22} {p 0.18 18} {p 0.18 22} {p 0.25 18} {p 0.25 22} {p 0.35 18} {p 0.35 22} {p 0.5 22}}
    margin_src   {0.05 0.08 0.1}
}
