# ----------------------------------------------------------------------------
# noboost.tcl   gain of the kept arrangement without the booster factor
# ----------------------------------------------------------------------------

set argv {none}
source [file join [file dirname [info script]] attempts.tcl]
set a [study::levels [dict get $attempts kept]]
set sz [study::size $a]
dict set a drop_booster 1
foreach c {tt ss ff} {
    set f [study::figures $a $c $sz]
    puts [format "%s gm1 Ron %.2f dB, gain %.2f dB" $c [dict get $f ron_db] [dict get $f gain_db]]
}
