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
stab_main.pm_deg      main at least 55, common-mode at least 45  65.785      65.779      64.774        60.296           68.835          
stab_cm.pm_deg        main at least 55, common-mode at least 45  70.803      68.667      51.284        56.017           64.61           
stab_boost.pm_p_deg   at least 45                                64.585      63.688      60.322        58.152           65.237          
stab_boost.pm_n_deg   at least 45                                65.108      64.080      63.202        63.077           64.773          
zout.zout_1mhz_kohm   at least 50                                187.648     197.32      267.98        162.01           270.01          
zout.zout_10mhz_kohm  at least 20 (stretch)                      20.3866     21.279      29.306        17.364           29.584          
gmbw.f3db_mhz         at least 5                                 16.996      16.172      20.895        23.933           14.623          
thd1m.thd_pct         at most 1                                  0.098613    0.064046    0.11526       0.14487          0.064819        
startup.t_settle_ms   at most 10                                 7.299       6.451       5.6055        5.8717           6.2309          
====================  =========================================  ==========  ==========  ============  ===============  ================
