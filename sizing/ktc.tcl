namespace eval sizing::ktc {
    variable boltzmann 1.380649e-23

    # rms of kT/C, V
    proc vrms {c temp_k} {
        variable boltzmann
        return [expr {sqrt($boltzmann * $temp_k / $c)}]
    }

    proc differential {c temp_k} { return [expr {sqrt(2.0) * [vrms $c $temp_k]}] }

    # the dissertation's budget of its sample-and-hold section, recomputed at TEMP_K
    proc budget {c temp_k} {
        variable boltzmann
        set floor_dbm [expr {10 * log10($boltzmann * $temp_k / 1e-3)}]
        set source_dbm [expr {$floor_dbm + 10 * log10(1e6) + 40 + 4}]
        set stated_dbm [expr {-174 + 60 + 40 + 4}]
        # the reference impedance that makes -70 dBm read as (100 uV)^2
        set impedance [expr {(100e-6) ** 2 / (1e-3 * 10 ** ($stated_dbm / 10.0))}]
        set source_v2 [expr {1e-3 * 10 ** ($source_dbm / 10.0) * $impedance}]
        set held_v2 [expr {2 * $boltzmann * $temp_k / $c / 128.0}]
        return [dict create floor_dbm_hz $floor_dbm source_dbm $source_dbm stated_dbm $stated_dbm \
            impedance_ohm $impedance source_uv [expr {sqrt($source_v2) * 1e6}] held_uv [expr {sqrt($held_v2) * 1e6}] \
            ratio [expr {$held_v2 / $source_v2}] stated_ratio 0.1]
    }
}
