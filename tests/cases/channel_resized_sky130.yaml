# A resized channel, the view written by
#   vamatch size channel --kit sky130 --iin 0.5n,80n --tint 20u --cint 1p,2p --offset 5m --out DIR
# (DIR/channel_params.yaml); tests/test_resize.py re-sizes it (its sensitivities taken from here) and benches it.
kit: sky130
inputs:
  iin: &id001
  - 5.0e-10
  - 8.0e-08
  tint: 2.0e-05
  cint:
  - 1.0e-12
  - 2.0e-12
  offset: 0.005
  vref: 0.6
  vro: 0.6
  vdd: 3.3
  n_tdi: 4
switches:
  w: 0.84
  l: 0.5
  dummy_w: 0.42
  w_gain: 3.36
  wp: 1.68
  wp_gain: 6.72
cell_cap:
  w: 7.76
  l: 7.76
  m: 8
ctdi: &id002
  w: 7.38
  l: 7.38
  m: 27
ct2:
  w: 7.38
  l: 7.38
  m: 27
cos:
  w: 7.38
  l: 7.38
  m: 27
cs:
  w: 7.38
  l: 7.38
  m: 5
bias:
  iref_a: 2.5854e-06
  devices:
    MBP0:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 1
    MBP1:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 1
    MBP2:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 1
    MBN0:
      dev: nfet_g5v0d10v5
      w: 3.68
      l: 4.0
      m: 1
    MBN1:
      dev: nfet_g5v0d10v5
      w: 3.68
      l: 4.0
      m: 1
    MBN2:
      dev: nfet_g5v0d10v5
      w: 3.68
      l: 4.0
      m: 1
    MBN3:
      dev: nfet_g5v0d10v5
      w: 3.68
      l: 4.0
      m: 1
    MBN4:
      dev: nfet_g5v0d10v5
      w: 3.68
      l: 4.0
      m: 1
    MCN:
      dev: nfet_g5v0d10v5
      w: 5.47
      l: 20.0
      m: 2
    MCP:
      dev: pfet_g5v0d10v5
      w: 5.3
      l: 20.0
      m: 2
predicted:
  cint_f:
  - 1.0003e-12
  - 2.0013896000000004e-12
  ctdi_f: 3.0618e-12
  cos_f: 3.0618486000000003e-12
  cs_f: 5.670090000000001e-13
  gain_ratio_920: 0.5
  iref_a: 2.5854e-06
  bias_copy_ratio: 1.071
  supply_a:
    amplifiers: 0.00015782433499134823
    bias: 1.0830276601965648e-05
    cells: 0.0
    total: 0.00016865461159331388
  vbn_v: 1.098
  vbp_v: 1.741
  offset:
    mean_v: -0.0002751
    sigma_v: 2.7067e-05
    mean_3sigma_v: 0.0003563
    share:
      MAZ3D: 0.3107
      MS2A_1: 0.2593
      MAZD: 0.17
      MAZ3: 0.0897
      MCR: 0.0485
      MS1_1: 0.0434
      MRD: 0.0217
      MISD: 0.0204
      MR: 0.0174
      MD2A_1: 0.0091
      MS2B_1: 0.0069
      MIS: 0.0012
      MI1P: 0.0009
      MI2P: 0.0006
      MFOP: 0.0001
      MCO: 0.0001
      MD1_1: 0.0001
      MI1: 0.0
      MAZ: 0.0
      MI2: 0.0
      MCOP: 0.0
      MFR: 0.0
      MFO: 0.0
    avt_v_um:
      n: 0.0115709
      p: 0.0168884
    geometry_sigma_m:
      n:
      - 0.0
      - 0.0
      p:
      - 0.0
      - 0.0
    sensitivity:
      MIS:
        vt: -5.2e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MISD:
        vt: 0.000153
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MAZ:
        vt: -5.0e-06
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MAZD:
        vt: 0.000442
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MCR:
        vt: -0.000334
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MCO:
        vt: -2.3e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 3.36
        l: 0.5
        m: 1
      MCOP:
        vt: 7.0e-06
        dw: 0.0
        dl: 0.0
        type: p
        w: 6.72
        l: 0.5
        m: 1
      MS1_1:
        vt: -0.000158
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MD1_1:
        vt: 4.0e-06
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MS2A_1:
        vt: -0.000386
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MD2A_1:
        vt: 5.1e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MS2B_1:
        vt: -6.3e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MR:
        vt: 0.0001
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MRD:
        vt: -7.9e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MAZ3:
        vt: 0.000642
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MAZ3D:
        vt: -0.000845
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.42
        l: 0.5
        m: 1
      MI1:
        vt: 1.0e-05
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MI1P:
        vt: -6.1e-05
        dw: 0.0
        dl: 0.0
        type: p
        w: 1.68
        l: 0.5
        m: 1
      MI2:
        vt: 7.0e-06
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MI2P:
        vt: -5.0e-05
        dw: 0.0
        dl: 0.0
        type: p
        w: 1.68
        l: 0.5
        m: 1
      MFR:
        vt: -3.0e-06
        dw: 0.0
        dl: 0.0
        type: n
        w: 0.84
        l: 0.5
        m: 1
      MFO:
        vt: 3.0e-06
        dw: 0.0
        dl: 0.0
        type: n
        w: 3.36
        l: 0.5
        m: 1
      MFOP:
        vt: -3.7e-05
        dw: 0.0
        dl: 0.0
        type: p
        w: 6.72
        l: 0.5
        m: 1
    fit:
      target_v: 0.005
      steps:
      - cos_units: 27
        mean_v: -0.0002751
        mean_3sigma_v: 0.0003563
cell:
  kit: sky130
  inputs:
    iin: *id001
    tint: 2.0e-05
    cint: 1.0e-12
    ntau: 0.625
  devices:
    MN1:
      dev: nfet_g5v0d10v5
      w: 1.99
      l: 20.0
      m: 2
    MN2:
      dev: nfet_g5v0d10v5
      w: 1.99
      l: 20.0
      m: 2
    MN1C:
      dev: nfet_g5v0d10v5
      w: 1.99
      l: 20.0
      m: 1
    MN2C:
      dev: nfet_g5v0d10v5
      w: 1.99
      l: 20.0
      m: 1
    MP1:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 2
    MP2:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 2
    MP3:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 2
    MP1C:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 1
    MP2C:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 1
    MP3C:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 1
    MR:
      dev: nfet_g5v0d10v5
      w: 0.84
      l: 0.5
      m: 1
    MRD:
      dev: nfet_g5v0d10v5
      w: 0.42
      l: 0.5
      m: 1
    MDN:
      dev: nfet_g5v0d10v5
      w: 1.99
      l: 20.0
      m: 2
    MDP:
      dev: pfet_g5v0d10v5
      w: 2.53
      l: 20.0
      m: 2
  cap:
    w: 7.66
    l: 7.66
    m: 8
  bias:
    vbn: 1.098
    vbp: 1.741
  predicted:
    tau_n_s: 3.1905e-05
    tau_p_s: 3.1997e-05
    ntau_n: 0.625
    ntau_p: 0.625
    sigma_mirror_gain: 0.02134
    sigma_det_bias_v: 0.0012969
    gmid_n:
    - 18.789
    - 15.236
    gmid_p:
    - 20.016
    - 12.711
    vbn_margin_v: 0.032216
    vbp_margin_v: 0.16693
    vbn_margin_i0_v: -0.049337
    vbp_margin_i0_v: 0.089089
    i0_a: 1.0e-10
    cint_drawn_f: 9.7594e-13
    cout_parasitic_f: 2.438e-14
    cint_total_f: 1.0003e-12
    vout_max_v: 1.5995
    ktc_e: 401.69
    bias_tables:
      vbn: 1.148
      vbp: 1.841
    det_bias_op_v: 5.848e-05
    det_bias_op_at:
      tt:
      - 4.302e-05
      - 2.927e-05
      - 2.67e-05
      - 1.451e-05
      - 1.417e-05
      - 2.31e-05
      - 4.045e-05
      ff:
      - 5.848e-05
      - 3.044e-05
      - 2.759e-05
      - 1.446e-05
      - 1.335e-05
      - 1.902e-05
      - 3.049e-05
      ss:
      - 3.485e-05
      - 2.835e-05
      - 2.595e-05
      - 1.48e-05
      - 1.552e-05
      - 2.951e-05
      - 5.643e-05
    det_bias_target_v: 9.0e-05
    matching:
      0.5n:
        vdet_sigma_v: 0.0015197
        gain_sigma: 0.033606
      12.3n:
        vdet_sigma_v: 0.0014576
        gain_sigma: 0.029805
      80n:
        vdet_sigma_v: 0.0013484
        gain_sigma: 0.021344
tdi:
  kit: sky130
  inputs:
    cint: 1.0e-12
    tint: 2.0e-05
    imax: 8.0e-08
    iin:
    - 5.0e-10
    - 8.0e-08
    n_tdi: 4
    vref: 0.6
    window: 5.0e-07
    settle: 0.0005
    cload: 5.0e-13
    vdd: 3.3
  devices:
    MPB:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 1
    MP5:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 2
    MP7:
      dev: pfet_g5v0d10v5
      w: 1.82
      l: 1.0
      m: 16
    MP1:
      dev: pfet_g5v0d10v5
      w: 8.91
      l: 2.0
      m: 8
    MP2:
      dev: pfet_g5v0d10v5
      w: 8.91
      l: 2.0
      m: 8
    MN3:
      dev: nfet_g5v0d10v5
      w: 1.92
      l: 2.0
      m: 1
    MN4:
      dev: nfet_g5v0d10v5
      w: 1.92
      l: 2.0
      m: 1
    MN6:
      dev: nfet_g5v0d10v5
      w: 6.21
      l: 1.0
      m: 2
    MNZ:
      dev: nfet_g5v0d10v5
      w: 0.86
      l: 0.5
      m: 1
    MDP:
      dev: pfet_g5v0d10v5
      w: 8.91
      l: 2.0
      m: 2
    MDN:
      dev: nfet_g5v0d10v5
      w: 1.92
      l: 2.0
      m: 2
  cap:
    w: 7.62
    l: 7.62
    m: 7
  ctdi: *id002
  switches:
    w: 0.84
    l: 0.5
    dummy_w: 0.42
  predicted:
    gain_db: 84.168
    gain1: 180.37
    gain2: 89.583
    ugb_hz: 8320400.0
    pm_transfer_deg: 84.66
    pm_reset_deg: 82.581
    p2_hz: 35096000.0
    p3_hz: 268590000.0
    mirror_pole_hz: 49728000.0
    zero_hz: 37816000.0
    rz_ohm: 8002.6
    beta_transfer: 0.71391
    cload_total_f: 1.426e-12
    gm1_s: 4.4187e-05
    cin_f: 1.7702e-13
    gm6_s: 0.00033078
    gm3_s: 2.0674e-05
    gmid1: 17.091
    gmid3: 7.9965
    gmid6: 7.9965
    gbw_target_hz: 8320400.0
    rz_target_ohm: 7980.6
    slew_v_per_s: 6117600.0
    slew_needed_v_per_s: 5225600.0
    step_v: 0.52256
    i1_a: 2.5854e-06
    i6_a: 4.1366e-05
    iref_a: 2.5854e-06
    supply_a: 4.9122e-05
    ctdi_f: 3.0618e-12
    ctdi_min_f: 3.0609e-12
    cc_f: 8.4522e-13
    cp_est_f: 5.0e-14
    vout_max_v: 2.8993
    sigma_vos_v: 0.0031037
    tau_cl_s: 2.6794e-08
    settle_time_s: 2.0366e-07
    noise_band_hz:
    - 47315.1
    - 8912510.0
    corners:
      tt:
        gain_db: 84.168
        ugb_hz: 8320400.0
        pm_transfer_deg: 84.66
        pm_reset_deg: 82.581
        rz_ohm: 8002.6
      ff:
        gain_db: 83.966
        ugb_hz: 8342500.0
        pm_transfer_deg: 84.503
        pm_reset_deg: 82.367
        rz_ohm: 7799.1
      ss:
        gain_db: 84.34
        ugb_hz: 8298600.0
        pm_transfer_deg: 84.846
        pm_reset_deg: 82.834
        rz_ohm: 8226.4
    noise_in_vrms: 9.7165e-05
    noise_share:
      pair: 0.3051
      mirror: 0.5942
      second: 0.0537
      nulling: 0.047
