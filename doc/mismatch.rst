Block offsets
=============

Every block below is fed from bias_gen as in the channel, and its offset is input-referred in mV.
The benches ran at tt on the schematic with the kit's mismatch models, seeds 1 to 30, through
``signoff sim signoff/bitsill.toml BENCH --corner tt --samples 30``. No row of the specification
holds these figures, so ``signoff run`` leaves their benches out and ``make mismatch`` (mk/mismatch.mk)
runs them. This file is generated from that run's logs by benches/mismatch_table.py, on commit cee0007.

Summary
-------

=============  =========  ==========  ====================  =====  ==============================================================
Block          Mean (mV)  Sigma (mV)  Worst magnitude (mV)  Seeds  Measured as
=============  =========  ==========  ====================  =====  ==============================================================
buffer_coarse  -0.436     2.751       5.081                 30     unity gain at 1.0 V, v(OUT) - v(IN)
ota_fd         -0.174     1.687       3.804                 30     int1 network held in PH2, v(INP) - v(INN) at a balanced output
comparator     -0.084     3.135       7.498                 30     mean of the up and down trip points, 1.4 V common mode
=============  =========  ==========  ====================  =====  ==============================================================

Figures by seed
---------------

Offsets and hysteresis in mV.

====  =============  =======  ==========  =====================
Seed  buffer_coarse  ota_fd   comparator  comparator hysteresis
====  =============  =======  ==========  =====================
1     -1.8834        1.9579   -4.3487     0.0000
2     1.8582         0.0325   -1.4264     0.0000
3     1.3326         -1.2768  -0.6940     0.0000
4     -1.5810        -1.4823  -6.4215     0.0000
5     -2.5510        0.7187   1.0785      0.0000
6     -3.1302        1.5432   -0.8844     0.0000
7     -0.0996        -2.2742  5.4382      0.0037
8     2.4857         -0.6165  2.2998      0.0037
9     2.2604         -3.7986  7.4982      0.0000
10    -5.0326        3.8044   0.1520      0.0000
11    -0.4632        0.3356   -1.1005     0.0000
12    -3.5954        -0.5147  2.8290      0.0000
13    0.8505         -0.5367  -3.3856     0.0000
14    -2.2468        1.5915   0.1062      0.0037
15    1.4949         2.3871   3.0926      0.0000
16    0.6349         -0.7021  -0.8331     0.0000
17    3.5421         -1.0436  -0.7544     0.0037
18    1.7510         0.9404   2.4902      -0.0037
19    -5.0809        1.2937   -2.8070     0.0000
20    -5.0523        -0.6678  -2.6733     -0.0037
21    4.1074         -3.4237  -4.8267     0.0037
22    1.5938         1.3547   3.0048      0.0000
23    -0.2028        0.3394   1.8713      -0.0037
24    -2.4206        -1.7766  -1.7963     0.0000
25    -4.1015        -0.6091  -4.8669     0.0037
26    1.4103         -1.0571  -0.4413     0.0000
27    -4.1488        0.1394   0.4742      0.0000
28    0.5340         -1.5787  1.7175      0.0037
29    2.1724         -1.5776  -0.5164     -0.0037
30    2.4808         1.2641   3.2135      0.0000
====  =============  =======  ==========  =====================
