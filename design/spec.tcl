# ==========================================================================================
# spec.tcl: design targets of the class-E driver classe_lv
# ==========================================================================================

namespace eval ::alclass::spec {

    # ---- carrier and load ------------------------------------------------------------------
    variable f0_hz              2.45e9
    variable rl_ohm             50
    variable inductor_q         15

    # ---- supplies --------------------------------------------------------------------------
    variable vdd_v              1.2
    variable vdd_tol            0.10
    variable pa_scale           {0.9 1.0 1.1}

    # ---- drain-source rating of sg13_lv ----------------------------------------------------
    # The drain and the gate rating both bound the drain swing; the lower value binds.
    variable ratings {
        vds 1.5  {SG13G2_dev Spice model library, MOS corners, low-voltage header ("Maximum drain-source voltage: 1.5")}
        vgs 1.65 {SG13G2 Process Specification, Rev. 1.2, section 2.1 (NMOS: VGS at most 1.65 V at 125 C)}
    }
    variable rating_margin      0.05

    # ---- drain supply: first choice, before Step 2 ------------------------------------------
    # Peak-to-supply ratio of the ideal class-E switch voltage; Step 2 replaces it by k_pk
    # from its own runs.
    variable k_pk_ideal         3.56

    # ---- load network: fixed parts and Step 2's start ----------------------------------------
    # The feed inductor starts at the value of the plan's gate-drive study (3.9 nH), where the
    # feed's DC resistance at Q = 15 costs less than a 10 nH choke. Cb is the DC block in the
    # cell; L_s takes up its reactance.
    variable feed_l_nh          3.9
    variable dc_block_pf        2.0

    # ---- output power target ---------------------------------------------------------------
    # Step 1 aims at the stretch output power at the lowest drain supply, with an allowance
    # for the switch, inductor and driver losses that the ideal relations leave out.
    variable pout_goal_dbm      0
    variable loss_allowance_db  3

    # ---- switch width checks ---------------------------------------------------------------
    variable ron_max_of_ropt    0.1
    variable isat_margin        1.5

    # ---- corners: name, process, temperature in C, resistors, capacitors --------------------
    variable corners {
        tt      tt   27  typ typ
        ff_hot  ff   85  bcs bcs
        ff_cold ff  -40  bcs bcs
        ss_hot  ss   85  wcs wcs
    }

    # ---- crossings of the corners' ranges, run once outside sign-off (`make crossings`) -------
    # The device table holds them too, so that the benches' post script reads each one's threshold.
    variable crossings {
        ss_cold      ss  -40  wcs wcs
        ff_hot_low   ff   85  bcs bcs
        ss_hot_bcs   ss   85  bcs bcs
        ff_cold_wcs  ff  -40  wcs wcs
    }

    # ---- parameters every corner sets, which a row's `at` overrides ------------------------
    variable corner_params {
        pa_scale       1.0
        carrier_edge_ps 120
        feed_rdc_frac  1.0
    }

    # ---- limits the design is held to: row, bound, value ------------------------------------
    variable limits {
        drain_eff           min  40
        pae                 min  30
        pout                min  -3
        flatness            max  1.5
        turn_on             max  10
        peak_vds            max  1.5
        idle_current        max  5
        input_vgs           max  1.5
        turn_on_full_drive  max  10
        settled             max  0.1
        settled_turn_on     max  1.0
        input_cap           max  10
        duty                min  45
        duty                max  55
        gate_oxide          max  1.65
        locked              max  1.0
        quiet               max  20
        isolation           max  -40
        turn_on_mismatch    max  10
        pae_mismatch        min  30
    }
}
