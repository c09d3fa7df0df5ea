# ----------------------------------------------------------------------------
# lever.tcl     kept form of (b) over pairs and fold ratios
# ----------------------------------------------------------------------------

set argv {none}
source [file join [file dirname [info script]] attempts.tcl]
set b [dict get $attempts b]
foreach gp {14 18 22} {
  foreach lp {0.35 0.5} {
    foreach fold {1.0 0.67} {
      set a $b
      dict set a roles pair [list p $lp $gp]
      dict set a fold $fold
      set a [study::levels $a]
      set sz [study::size $a]
      set line [format "pair L %-4s gm/ID %s fold %-4s I1 %5.1f uA:" $lp $gp $fold [expr {[dict get $sz i1]*1e6}]]
      foreach c {tt ss ff} {
        set f [study::figures $a $c $sz]
        append line [format " %s gain %.2f pm %.1f room %.3f/%.3f beta %.3f idd %.3f |" $c [dict get $f gain_db] [dict get $f pm] [dict get $f ranges below] [dict get $f ranges above] [dict get $f beta] [dict get $f idd_ma]]
      }
      puts "$line vin [dict get $a vcm_in]"
}}}
