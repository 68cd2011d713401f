Block offsets
=============

Every block below is fed from bias_gen as in the channel, and its offset is input-referred in mV.
The benches ran at tt on the schematic with the kit's mismatch models, seeds 1 to 30, through
``signoff sim signoff/bitsill.toml BENCH --corner tt --samples 30``. No row of the specification
holds these figures, so ``signoff run`` leaves their benches out and ``make mismatch`` (mk/mismatch.mk)
runs them. This file is generated from that run's logs by benches/mismatch_table.py, on commit 160e839.

Summary
-------

=============  =========  ==========  ====================  =====  ==============================================================
Block          Mean (mV)  Sigma (mV)  Worst magnitude (mV)  Seeds  Measured as
=============  =========  ==========  ====================  =====  ==============================================================
buffer_coarse  0.032      3.035       7.288                 30     unity gain at 1.0 V, v(OUT) - v(IN)
ota_fd         -0.069     0.653       1.247                 30     int1 network held in PH2, v(INP) - v(INN) at a balanced output
comparator     -0.931     2.912       7.641                 30     mean of the up and down trip points, 1.4 V common mode
=============  =========  ==========  ====================  =====  ==============================================================

Figures by seed
---------------

Offsets and hysteresis in mV.

====  =============  =======  ==========  =====================
Seed  buffer_coarse  ota_fd   comparator  comparator hysteresis
====  =============  =======  ==========  =====================
1     -2.9379        0.8517   2.1295      0.0000
2     2.5075         -0.5560  1.2927      0.0037
3     -0.6536        0.4437   -2.1295     0.0000
4     -4.1661        -0.4577  -5.0885     0.0000
5     2.1713         -0.7296  0.2472      0.0000
6     1.4739         0.7371   -5.0372     0.0000
7     -6.3610        0.1099   -2.0398     -0.0037
8     0.9046         -0.8202  -4.5483     -0.0037
9     -3.7226        -0.4373  -2.3181     -0.0037
10    3.6488         -1.0938  -0.9485     0.0037
11    1.2918         -0.1614  -3.3380     0.0000
12    -2.1714        -0.3496  1.5692      0.0000
13    0.3325         0.2202   -2.2705     0.0037
14    7.2881         -0.0317  -7.6410     0.0000
15    1.1509         0.0788   -1.7779     0.0000
16    5.4657         0.6561   -0.9833     0.0000
17    1.3720         0.2555   1.8658      0.0000
18    -1.9466        0.3900   -4.7076     0.0000
19    -0.6968        -0.2268  -3.6585     0.0037
20    -0.9400        -1.2325  3.0176      0.0037
21    0.6600         0.5241   -0.4889     0.0000
22    -3.4920        0.3704   3.3307      0.0000
23    1.3374         1.0592   -1.3824     0.0000
24    0.3603         1.2474   3.8104      0.0000
25    3.5093         -0.9672  -0.6042     0.0037
26    -2.4810        -0.5189  1.6937      0.0000
27    2.3661         -0.7666  4.0485      0.0000
28    0.7157         -0.7477  -0.9393     0.0000
29    -1.6277        -0.1269  -1.0309     0.0000
30    -4.4048        0.2116   0.0018      0.0000
====  =============  =======  ==========  =====================
