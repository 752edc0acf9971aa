source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval spec {
    # key -> kind, lower and upper bound, each bound {value closed} or - for
    # none
    variable keys {
        f0_mhz          {number  {1 1}      {100 1}}
        bw_mhz          {number  {0 0}      -}
        order           {integer {4 1}      {12 1}}
        vdd_v           {number  {0 0}      {3.6 1}}
        idd_max_ma      {number  {0 0}      {100 1}}
        tone_offset_mhz {number  {0 0}      -}
        sfdr_min_db     {number  {0 0}      {120 1}}
        sfdr_margin_db  {number  {0 1}      {20 1}}
        gm_us           {number  {1 1}      {10000 1}}
        iref_ua         {number  {0 0}      {1000 1}}
        cmfb_units      {integer {1 1}      {100 1}}
        vcm_v           {number  {0 0}      {3.6 1}}
        sense_l_um      {number  {0.5 1}    {4 1}}
        r_w_um          {number  {0.5 1}    {10 1}}
        loop_min        {number  {0 1}      {20 1}}
        phase_max_deg   {number  {0 0}      {10 1}}
        headroom_v      {number  {0 1}      {1 1}}
        ca_margin       {number  {1 1}      {10 1}}
        cap_error       {number  {0 0}      {0.2 1}}
        bias_ua         {number  {0 1}      {10000 1}}
        divider_share   {number  {0.05 1}   {0.9 1}}
        tune_bits       {integer {2 1}      {10 1}}
        tune_low        {number  {0 0}      {1 0}}
        tune_high       {number  {1 0}      {10 1}}
        tune_step_pct   {number  {0 0}      {20 1}}
        tune_margin     {number  {0 1}      {1 0}}
        msb_margin_lsb  {number  {0 1}      {4 1}}
        array_r_w_um    {number  {0.5 1}    {10 1}}
        string_max_um   {number  {5 1}      {1000 1}}
        trim_bits       {integer {2 1}      {8 1}}
        trim_lag_deg    {number  {0 0}      {10 1}}
        trim_lead_deg   {number  {-5 1}     {5 1}}
        trim_step_deg   {number  {0 0}      {1 1}}
        trim_x          {number  {0 0}      {1 1}}
        trim_gm_pct     {number  {0 0}      {10 1}}
        trim_margin     {number  {0 1}      {1 0}}
        trim_cq_um      {number  {2 1}      {30 1}}
        vcm_ua          {number  {0 0}      {100 1}}
        vcm_cap_pf      {number  {0 1}      {10 1}}
    }
    # keys that a specification may leave out: without gm_us the sizer
    # searches Gm and the tail current
    variable optional {gm_us}
    variable corner_keys {
        temp_c  {number  {-55 1}  {150 1}}
        vdd_v   {number  {0 0}    {3.6 1}}
    }
    variable kit_corners {typ bcs wcs}
}

proc spec::describe {bound sign} {
    lassign $bound value closed
    if {$sign eq "low"} {
        return [expr {$closed ? "below $value" : "not above $value"}]
    }
    return [expr {$closed ? "above $value" : "not below $value"}]
}

# an error naming WHERE when VALUE is not a number of KIND inside both bounds
proc spec::check_value {where value kind low high} {
    if {![sizes::is_number $value]} {
        error "$where: \"$value\" is not a number"
    }
    if {$kind eq "integer" && ![regexp {^[-+]?(0|[1-9][0-9]*)$} $value]} {
        error "$where: \"$value\" is not an integer"
    }
    if {$low ne "-"} {
        lassign $low bound closed
        if {$closed ? $value < $bound : $value <= $bound} {
            error "$where: $value is [describe $low low]"
        }
    }
    if {$high ne "-"} {
        lassign $high bound closed
        if {$closed ? $value > $bound : $value >= $bound} {
            error "$where: $value is [describe $high high]"
        }
    }
}

# checks of one key against another, after every key has passed alone
proc spec::check_relations {spec} {
    dict with spec {}
    if {$bw_mhz >= $f0_mhz} {
        error "bw_mhz: $bw_mhz MHz is not narrower than f0_mhz ($f0_mhz MHz)"
    }
    set q [expr {double($f0_mhz) / $bw_mhz}]
    if {$q < 2} {
        error "bw_mhz: the quality factor f0_mhz/bw_mhz is [format %.3g $q], below 2"
    }
    if {$q > 50} {
        error "bw_mhz: the quality factor f0_mhz/bw_mhz is [format %.3g $q], above 50"
    }
    if {$order % 2} {
        error "order: $order is odd; a band-pass order is even"
    }
    if {$tone_offset_mhz <= 0.5 * $bw_mhz} {
        error "tone_offset_mhz: $tone_offset_mhz MHz puts the first tone inside the passband (half of bw_mhz is [expr {0.5 * $bw_mhz}] MHz)"
    }
    if {$tone_offset_mhz >= 0.5 * $f0_mhz} {
        error "tone_offset_mhz: $tone_offset_mhz MHz puts the lower second tone at or below 0 Hz (half of f0_mhz is [expr {0.5 * $f0_mhz}] MHz)"
    }
    if {$vcm_v >= $vdd_v} {
        error "vcm_v: $vcm_v V is not below vdd_v ($vdd_v V)"
    }
}

proc spec::check_corners {corners vcm_v} {
    variable corner_keys
    variable kit_corners
    sizes::check_dict corners $corners
    if {![dict exists $corners tt]} {
        error "corners: no corner named tt"
    }
    dict for {name corner} $corners {
        set where "corners $name"
        sizes::check_dict $where $corner
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                error "$where $key: missing"
            }
            if {[dict get $corner $key] ni $kit_corners} {
                error "$where $key: \"[dict get $corner $key]\" is not one of $kit_corners"
            }
        }
        foreach key [dict keys $corner_keys] {
            if {![dict exists $corner $key]} {
                error "$where $key: missing"
            }
        }
        foreach key [dict keys $corner] {
            if {$key ni {res cap} && ![dict exists $corner_keys $key]} {
                error "$where $key: not a key of a corner"
            }
        }
        dict for {key range} $corner_keys {
            check_value "$where $key" [dict get $corner $key] {*}$range
        }
        if {[dict get $corner vdd_v] <= $vcm_v} {
            error "$where vdd_v: [dict get $corner vdd_v] V is not above vcm_v ($vcm_v V)"
        }
    }
}

# Returns the checked specification dict. Lines whose first character
# other than blanks is # are comments.
proc spec::read {path} {
    variable keys
    variable optional
    set kept {}
    foreach line [split [sizes::read_text $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    set spec [join $kept \n]
    sizes::check_dict $path $spec

    foreach key [dict keys $keys] {
        if {![dict exists $spec $key] && $key ni $optional} {
            error "$path: $key: missing"
        }
    }
    if {![dict exists $spec corners]} {
        error "$path: corners: missing"
    }
    foreach key [dict keys $spec] {
        if {$key ne "corners" && ![dict exists $keys $key]} {
            error "$path: $key: not a key of the specification"
        }
    }
    if {[catch {
        dict for {key range} $keys {
            if {[dict exists $spec $key]} {
                check_value $key [dict get $spec $key] {*}$range
            }
        }
        check_relations $spec
        check_corners [dict get $spec corners] [dict get $spec vcm_v]
    } message]} {
        error "$path: $message"
    }
    return $spec
}
