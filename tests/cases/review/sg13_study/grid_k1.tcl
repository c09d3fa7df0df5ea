# ----------------------------------------------------------------------------
# grid_k1.tcl   search grid at PMOS source L 1 um
# ----------------------------------------------------------------------------

set base [dict create input p boost_fold 1 boost_src 0 margin_src 0.05 margin_tail 0.1 margin_sink 0.1     roles [dict create pair {p 0.5 14} sink {n 1 12} casf {n 0.5 22} boostf {n 1 22}     loadf {p 2 10} psrc {p 2 22} cass {p 0.25 22} tsrc {p 2 16} tcas {p 0.5 18}]]
set axes {
    roles.psrc   {{p 1 18} {p 1 22} {p 1 26}}
    roles.cass   {{p 0.25 18} {p 0.25 22} {p 0.25 26} {p 0.35 18} {p 0.35 22} {p 0.35 26}}
    roles.sink   {{n 1 12} {n 1 14}}
    roles.boostf {{n 1 20} {n 1 22}}
    roles.casf   {{n 0.5 22} {n 0.75 22}}
}
