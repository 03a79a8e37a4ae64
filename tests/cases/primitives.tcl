# size cases of the primitive generators, one dict each: name, generator,
# arity (the xschem symbol and schematic), generator options, and for
# mirrors and pairs the bench current in amperes (mirror input current, pair
# tail current)

set cases {
    {name mirror2_n_min generator mirror arity mirror2_n
        options {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {1 2} -rows 4 -dummies 1} current 1e-6}
    {name mirror2_n_bias generator mirror arity mirror2_n
        options {-type n -w 2 -l 10 -fingers 2 -ratios {1 2} -rows 4 -dummies 1} current 1e-6}
    {name mirror2_n_large generator mirror arity mirror2_n
        options {-type n -w 5 -l 20 -fingers 4 -ratios {1 2} -rows 4 -dummies 1} current 10e-6}
    {name mirror2_n_bare_min generator mirror arity mirror2_n
        options {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {1 2} -rows 4 -dummies 1 -dummyrows 0} current 1e-6}
    {name mirror2_p_min generator mirror arity mirror2_p
        options {-type p -w 0.15 -l 0.13 -fingers 2 -ratios {1 2} -rows 4 -dummies 1} current 1e-6}
    {name mirror2_p_load generator mirror arity mirror2_p
        options {-type p -w 4 -l 3 -fingers 4 -ratios {1 2} -rows 2 -dummies 1} current 5.5e-6}
    {name mirror2_p_large generator mirror arity mirror2_p
        options {-type p -w 10 -l 10 -fingers 4 -ratios {1 2} -rows 4 -dummies 1} current 20e-6}
    {name mirror2_p_divider generator mirror arity mirror2_p
        options {-type p -w 0.5 -l 5 -fingers 2 -ratios {1 34} -rows 12 -dummies 1} current 29e-9}
    {name mirror2_p_spare_large generator mirror arity mirror2_p
        options {-type p -w 10 -l 10 -fingers 4 -ratios {1 2} -rows 2 -dummies 2 -dummyrows 1} current 20e-6}
    {name mirror1_p_load generator mirror arity mirror1_p
        options {-type p -w 7.5 -l 2 -fingers 4 -ratios {1} -rows 1 -dummies 1} current 4.9e-6}
    {name mirror3_n_bias generator mirror arity mirror3_n
        options {-type n -w 1 -l 20 -fingers 2 -ratios {9 22 1} -rows 11 -dummies 1} current 1e-6}
    {name mirror3_n_fill_min generator mirror arity mirror3_n
        options {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {9 22 1} -rows 5 -dummies 1} current 0.2e-6}
    {name mirror5_n_min generator mirror arity mirror5_n
        options {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {1 2 4 8 8} -rows 8 -dummies 1} current 0.2e-6}
    {name mirror5_n_trim generator mirror arity mirror5_n
        options {-type n -w 1 -l 10 -fingers 2 -ratios {1 2 4 8 8} -rows 8 -dummies 1} current 0.1e-6}
    {name mirror5_n_trim_rx generator mirror arity mirror5_n
        options {-type n -w 0.3 -l 10 -fingers 2 -ratios {1 2 4 8 8} -rows 24 -dummies 1} current 29e-9}
    {name mirror5_n_large generator mirror arity mirror5_n
        options {-type n -w 4 -l 20 -fingers 2 -ratios {1 2 4 8 8} -rows 8 -dummies 1} current 1e-6}
    {name pair_n_min generator pair arity pair_n
        options {-type n -w 0.15 -l 0.13 -fingers 4 -pattern ABBA -rows 1 -dummies 1} current 1e-6}
    {name pair_n_amp generator pair arity pair_n
        options {-type n -w 1 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1} current 11e-6}
    {name pair_n_amp_abba generator pair arity pair_n
        options {-type n -w 1 -l 10 -fingers 4 -pattern ABBA -rows 1 -dummies 1} current 11e-6}
    {name pair_n_large generator pair arity pair_n
        options {-type n -w 5 -l 20 -fingers 4 -pattern ABAB -rows 2 -dummies 1} current 40e-6}
    {name pair_n_rx generator pair arity pair_n
        options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1} current 9e-6}
    {name pair_n_ends_min generator pair arity pair_n
        options {-type n -w 0.15 -l 0.13 -fingers 4 -pattern ABBA -rows 1 -dummies 2} current 1e-6}
    {name pair_n_spare_large generator pair arity pair_n
        options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 2 -dummyrows 1} current 9e-6}
    {name ring_ptap_min generator guardring arity ring_ptap
        options {-type ptap -box {0 0 1 1} -width 0.3}}
    {name ring_ptap_amp generator guardring arity ring_ptap
        options {-type ptap -box {0 0 60 40} -width 0.5}}
    {name ring_ptap_large generator guardring arity ring_ptap
        options {-type ptap -box {0 0 200 120} -width 1}}
    {name ring_ntap_min generator guardring arity ring_ntap
        options {-type ntap -box {0 0 1 1} -width 0.3}}
    {name ring_ntap_amp generator guardring arity ring_ntap
        options {-type ntap -box {0 0 60 40} -width 0.5}}
    {name ring_ntap_large generator guardring arity ring_ntap
        options {-type ntap -box {0 0 200 120} -width 1}}
    {name cap1_min generator caparray arity cap1
        options {-w 4 -l 4 -weights {1} -ring 1}}
    {name cap1_miller generator caparray arity cap1
        options {-w 6.3 -l 6.3 -weights {28} -ring 1}}
    {name cap1_reset generator caparray arity cap1
        options {-w 10 -l 10 -weights {26} -ring 1}}
    {name cap4_cc generator caparray arity cap4
        options {-w 6.3 -l 6.3 -weights {34 2 4 8} -ring 1}}
    {name cap5_min generator caparray arity cap5
        options {-w 4 -l 4 -weights {2 1 2 4 2} -ring 1}}
    {name cap5_cf generator caparray arity cap5
        options {-w 6.3 -l 6.3 -weights {36 2 4 8 10} -ring 1}}
    {name cap5_large generator caparray arity cap5
        options {-w 20 -l 20 -weights {12 1 2 4 6} -ring 1}}
    {name cap1_bare_min generator caparray arity cap1_bare
        options {-w 4 -l 4 -weights {1} -ring 0}}
    {name cap1_reset_bare generator caparray arity cap1_bare
        options {-w 25.5 -l 25.5 -weights {4} -ring 0 -top west}}
    {name cap5_bare_large generator caparray arity cap5_bare
        options {-w 20 -l 20 -weights {12 1 2 4 6} -ring 0 -top east -bottom east}}
    {name cap1_west_min generator caparray arity cap1
        options {-w 4 -l 6.1 -weights {1} -ring 1 -top west -bottom east}}
    {name cap4_cc_dense generator caparray arity cap4
        options {-w 8.79 -l 9.16 -weights {17 1 2 4} -ring 1 -top west}}
    {name cap5_cf_dense generator caparray arity cap5
        options {-w 8.79 -l 9.16 -weights {18 1 2 4 5} -ring 1 -top north}}
    {name cap5_large_east generator caparray arity cap5
        options {-w 20 -l 20 -weights {12 1 2 4 6} -ring 1 -top east -bottom east}}
    {name tgate_min generator tgate arity tgate
        options {-wn 0.15 -wp 0.15 -l 0.13 -fingers 1}}
    {name tgate_mux generator tgate arity tgate
        options {-wn 4 -wp 8 -l 0.13 -fingers 2}}
    {name tgate_reset generator tgate arity tgate
        options {-wn 8 -wp 16 -l 0.13 -fingers 4}}
    {name tgate_trim generator tgate arity tgate
        options {-wn 1 -wp 2 -l 0.13 -fingers 1}}
    {name tgate_large generator tgate arity tgate
        options {-wn 40 -wp 80 -l 0.13 -fingers 8}}
    {name tgate_min_bare generator tgate arity tgate
        options {-wn 0.15 -wp 0.15 -l 0.13 -fingers 1 -rings 0}}
    {name tgate_mux_bare generator tgate arity tgate
        options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}
    {name tgate_reset_bare generator tgate arity tgate
        options {-wn 8 -wp 16 -l 0.13 -fingers 4 -rings 0}}
    {name tgate_large_bare generator tgate arity tgate
        options {-wn 40 -wp 80 -l 0.13 -fingers 8 -rings 0}}
}
