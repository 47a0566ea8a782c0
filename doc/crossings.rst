Crossings
=========

Written by ``make crossings`` (tools/crossings_table.py) from ``signoff sim`` runs of
crossings/kardix_crossings.toml, on the schematic with the drawn cells extracted. Corners:
ss_hot_low (ss, 3.0 V, 85 C), ff_hot_low (ff, 3.0 V, 85 C), ff_cold_high (ff, 3.6 V, 0 C),
ss_passives_low (ss, 3.0 V, 0 C, resistors and capacitors low) and ff_passives_high (ff, 3.6 V,
85 C, resistors and capacitors high). A cell that reads 'no figure' is a run that gave none,
and its log is in build/crossings.

====================  =========================================  ==========  ==========  ============  ===============  ================
figure                limit                                      ss_hot_low  ff_hot_low  ff_cold_high  ss_passives_low  ff_passives_high
====================  =========================================  ==========  ==========  ============  ===============  ================
stab_main.pm_deg      main at least 55, common-mode at least 45  65.788      65.781      64.766        60.287           68.852          
stab_cm.pm_deg        main at least 55, common-mode at least 45  59.906      61.293      57.06         22.971           55.351          
stab_boost.pm_p_deg   at least 45                                64.559      63.664      60.284        58.143           65.231          
stab_boost.pm_n_deg   at least 45                                no figure   no figure   no figure     no figure        no figure       
zout.zout_1mhz_kohm   at least 50                                203.91      214.58      297.04        173.37           301.31          
zout.zout_10mhz_kohm  at least 20 (stretch)                      22.012      23.029      32.287        18.483           32.822          
gmbw.f3db_mhz         at least 5                                 16.931      16.111      20.887        23.84            14.583          
thd1m.thd_pct         at most 1                                  0.092675    0.061817    0.11717       0.14222          0.065892        
startup.t_settle_ms   at most 10                                 11.094      11.417      13.565        7.3546           13.298          
====================  =========================================  ==========  ==========  ============  ===============  ================
