# ----------------------------------------------------------------------
# test_logic_checks.tcl  Column checks of the logic bench
# ----------------------------------------------------------------------

source [file join $root benches logic checks.tcl]

set times {0 1 2 3 4 5 6 7 8 9}
set lock  {0 0 0 1.8 1.8 0 1.8 1.8 1.8 1.8}
set perr  {5e-10 4e-10 -3e-10 1e-10 -2e-10 9e-10 -1e-10 0 0 0}
set bands {16 16 20 20 21 20 21 21 21 22}

test logic_rise {
    same "first rise" [checks::rise $::lock 1.8] 3
    same "rise after a high sample" [checks::rise $::lock 1.8 4] 6
    same "no rise" [checks::rise {0 0 0} 1.8] -1
}

test logic_pulses {
    same "pulses" [checks::pulses $::times $::lock 1.8] 2
    same "pulses from 5" [checks::pulses $::times $::lock 1.8 5 9] 1
    raises "*unequal*" { checks::pulses {0 1} {0} 1.8 }
}

# The larger value is negative in one order and positive in the other
test logic_peak {
    near "peak" [checks::peak $::times $::perr 1 4] 4e-10 1e-15
    near "peak, negative first" [checks::peak {0 1 2} {-3e-10 2e-10 1e-10} 0 2] 3e-10 1e-15
    near "peak, positive first" [checks::peak {0 1 2} {3e-10 -2e-10 1e-10} 0 2] 3e-10 1e-15
    raises "*no samples*" { checks::peak $::times $::perr 20 30 }
}

test logic_band_steps {
    same "steps from 2" [checks::band_steps $::times $::bands 2] {20 22 1 4}
    same "a jump of two" [checks::band_steps {0 1 2} {16 18 17} 0] {16 17 2 2}
    same "downward" [checks::band_steps {0 1 2} {17 16 15} 0] {17 15 1 2}
    raises "*no band*" { checks::band_steps $::times $::bands 50 }
}

test logic_held {
    same "held" [checks::held $::times $::lock 1.8 6 9] 1
    same "dropped" [checks::held $::times $::lock 1.8 3 9] 0
    raises "*no samples*" { checks::held $::times $::lock 1.8 20 30 }
}
