# Noise and spurious-free dynamic range of a coupled-resonator gm-C band-pass
# with equal sections, after "Realization of a 10 MHz integrated bipolar DECT
# band-pass filter", section III, equations 2 to 4. Powers are in dB of 1 V^2
# (PN) and dBV (IP3, the transconductor's input intercept, rms of one tone);
# frequencies in Hz, gm in S.

namespace eval sfdr {
    variable boltzmann 1.380649e-23
}

proc sfdr::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: \"$value\" is not a positive number"
        }
    }
}

# equation 2: noise power of the filter in its bandwidth, N the low-pass order
proc sfdr::noise_power {gm nef f0 q n temp_k} {
    variable boltzmann
    positive gm $gm nef $nef f0 $f0 q $q n $n temp_k $temp_k
    expr {10.0 * log10(8.0 * $boltzmann * $temp_k / $gm * $nef * $f0 * $q * $n)}
}

# equation 3: first tone F1 below the passband, FZL where 2 Vn1/Vin crosses
# 0 dB below f0
proc sfdr::below {ip3 pn f0 bw f1 fzl} {
    positive f0 $f0 bw $bw f1 $f1 fzl $fzl
    if {$f1 >= $f0 - 0.5 * $bw} {
        error "equation 3 holds below f0 - bw/2 only, not at f1 = $f1 Hz"
    }
    if {$fzl >= $f0} {
        error "equation 3: fzl = $fzl Hz is not below f0"
    }
    expr {2.0 / 3.0 * ($ip3 - $pn - 6.0)
        + 20.0 * log10(($f0 - $f1) / ($f0 - $fzl) * 2.0 * $fzl / ($fzl + $f1)) - 3.0}
}

# equation 4: first tone F1 above the passband, FZH where 2 Vn1/Vin crosses
# 0 dB above f0
proc sfdr::above {ip3 pn f0 bw f1 fzh} {
    positive f0 $f0 bw $bw f1 $f1 fzh $fzh
    if {$f1 <= $f0 + 0.5 * $bw} {
        error "equation 4 holds above f0 + bw/2 only, not at f1 = $f1 Hz"
    }
    if {$fzh <= $f0} {
        error "equation 4: fzh = $fzh Hz is not above f0"
    }
    expr {2.0 / 3.0 * ($ip3 - $pn - 6.0)
        + 20.0 * log10(($f1 - $f0) / ($fzh - $f0) * $fzh / $f1)}
}

# IP3 - PN that gives an SFDR of TARGET by one of the two equations above;
# both are 2/3 (IP3 - PN) plus a term of frequency alone
proc sfdr::needed {equation target args} {
    if {$equation ni {below above}} {
        error "needed: \"$equation\" is neither below nor above"
    }
    expr {1.5 * ($target - [$equation 0.0 0.0 {*}$args])}
}
