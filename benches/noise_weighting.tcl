source [file join [file dirname [info script]] noise.tcl]

namespace eval weighting {
    # CASES
    # Label, pixel and integration, in the order of the deck's lags. Pixel a carries 1 pA, pixel b 20 pA.
    variable cases {
        1pa_frame a 75.5e-6
        1pa_3ms a 3.0e-3
        20pa_frame b 75.5e-6
        20pa_150us b 150e-6
    }
    variable pixels {a 1pa b 20pa}

    # Mean of the block mean squares, and the relative standard error of its square root
    proc transient {blocks k count} {
        set values {}
        for {set b 0} {$b < $count} {incr b} {lappend values [noise::scalar $blocks ms_${k}_$b]}
        set mean [expr {[noise::sum $values] / $count}]
        set squares [noise::sum [noise::squares [lmap value $values {expr {$value - $mean}}]]]
        set error [expr {sqrt($squares / ($count - 1) / $count) / $mean}]
        return [list $mean [expr {0.5 * $error}]]
    }

    proc measure {dir} {
        variable cases
        variable pixels
        variable ::noise::pi

        set values [noise::scalars [file join $dir scalars.txt]]
        foreach name {hold_s c_pd_1pa_f c_pd_20pa_f injected_density injected_2qi_ratio} {
            set $name [noise::scalar $values $name]
        }
        set c_pd(a) $c_pd_1pa_f
        set c_pd(b) $c_pd_20pa_f

        # SPECTRUM AT EACH PD
        # The held source's one-sided spectrum is 2 ts sinc^2(pi f ts) per unit variance, and the transfer
        # from vrandom carries the sized gain.
        set transfers [noise::columns [file join $dir transfers.data]]
        set f [noise::column $transfers frequency]
        set source [lmap x $f {
            set phase [expr {$pi * $x * $hold_s}]
            expr {2.0 * $hold_s * (sin($phase) / $phase) ** 2}
        }]
        foreach pixel {a b} {
            set h [noise::magnitude_squared [noise::column $transfers pd${pixel}_re] [noise::column $transfers pd${pixel}_im]]
            set s($pixel) [noise::product $source $h]
            set high [noise::last_decade $f [noise::steps $f $s($pixel)]]
            if {$high > 0.01} {error "spectrum at pixel $pixel not converged at the top of the grid ($high in the last decade)"}
        }

        # ESTIMATE AGAINST TRANSIENT
        set blocks [noise::scalars [file join $dir blocks.txt]]
        set count [expr {int([noise::scalar $blocks block_count])}]
        if {$count < 6} {error "only $count blocks"}
        set figures {}
        set worst 0.0
        set k 0
        foreach {label pixel period} $cases {
            set lag [noise::scalar $blocks lag_${k}_s]
            if {abs($lag / $period - 1.0) > 1e-6} {error "$label: the deck's lag is $lag s"}
            set low [noise::first_decade $f [noise::steps $f $s($pixel) $period]]
            if {$low > 0.01} {error "$label not converged at the bottom of the grid ($low in the first decade)"}
            set estimate [noise::electrons [expr {sqrt([noise::integral $f $s($pixel) $period])}] $c_pd($pixel)]
            lassign [transient $blocks $k $count] mean spread
            set measured [noise::electrons [expr {sqrt($mean)}] $c_pd($pixel)]
            set ratio [expr {$measured / $estimate}]
            set worst [expr {max($worst, abs($ratio - 1.0) / $spread)}]
            lappend figures estimate_${label}_e $estimate transient_${label}_e $measured ratio_$label $ratio spread_$label $spread
            incr k
        }

        # UNWEIGHTED LIMIT
        # The sqrt(2) C_PD bound of the same spectra, for samples taken as uncorrelated
        foreach {pixel label} $pixels {
            lappend figures limit_${label}_e [noise::electrons [expr {sqrt(2.0 * [noise::integral $f $s($pixel)])}] $c_pd($pixel)]
        }
        lappend figures injected_density_fa [expr {1e15 * $injected_density}]
        lappend figures injected_2qi_ratio $injected_2qi_ratio
        lappend figures c_pd_1pa_ff [expr {1e15 * $c_pd(a)}]
        lappend figures c_pd_20pa_ff [expr {1e15 * $c_pd(b)}]
        lappend figures blocks $count
        lappend figures worst_deviation_sigma $worst
        return $figures
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [noise::run_folder benches/noise_weighting.tcl $argv]
    if {[catch {weighting::measure $dir} figures]} {
        puts stderr "noise_weighting: $figures"
        exit 1
    }
    noise::print $figures
    set worst [dict get $figures worst_deviation_sigma]
    if {$worst > 3.0} {
        puts stderr "noise_weighting: a transient figure lies [format %.2f $worst] standard errors from its estimate"
        exit 1
    }
}
