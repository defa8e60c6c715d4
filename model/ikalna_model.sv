`timescale 1ns / 1ps

// complex numbers as two packed reals, since Icarus passes classes and unpacked structs poorly
package ikalna_model_pkg;

  typedef logic [127:0] complex_t;

  function automatic complex_t cx(real re_part, real im_part = 0.0);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t cadd(complex_t a, complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t csub(complex_t a, complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t cmul(complex_t a, complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t cdiv(complex_t a, complex_t b);
    real norm;
    norm = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
  endfunction

  function automatic complex_t cinv(complex_t a);
    return cdiv(cx(1.0), a);
  endfunction

  function automatic complex_t cscale(complex_t a, real k);
    return cx(k * re(a), k * im(a));
  endfunction

  function automatic real cabs(complex_t a);
    return $sqrt(re(a) * re(a) + im(a) * im(a));
  endfunction

  function automatic complex_t polar(real magnitude, real phase);
    return cx(magnitude * $cos(phase), magnitude * $sin(phase));
  endfunction

  // admittance g + jwc, impedance r + jwl
  function automatic complex_t admittance(real g, real c, real w);
    return cx(g, w * c);
  endfunction

  function automatic complex_t impedance(real r, real l, real w);
    return cx(r, w * l);
  endfunction

  function automatic real bessel_i0(real x);
    real total, term;
    total = 1.0;
    term = 1.0;
    for (int k = 1; k < 200 && term > 1e-16 * total; k++) begin
      term = term * (x / (2 * k)) * (x / (2 * k));
      total = total + term;
    end
    return total;
  endfunction

  function automatic real nan();
    real zero;
    zero = 0.0;
    return zero / zero;
  endfunction

  function automatic bit finite(real x);
    return x == x && x - x == 0.0;
  endfunction

endpackage


module ikalna_model #(parameter string PARAMS = "ikalna_model.params") (
  input  real  vdd,
  input  real  iref,
  input  real  freq,
  input  real  rfin,
  input  real  tport,
  output real  rfout,
  output real  nf_db,
  output real  idd,
  input  logic pd, test_en, att_hi, att_lo, strobe, pins_on,
  input  real  vthp, vthn,
  output logic cmp_q,
  output real  vdet, vrep
);

  import ikalna_model_pkg::*;

  localparam real R0 = 50.0;
  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real T0 = 290.0;
  // ns between filter steps while they settle
  localparam real STEP = 1.0;

  // parameters

  real vdd_v, temp_c, f0_hz, iref_a;
  real cin_f, cex_f, cout_f;
  real lg_h, lg_r_ohm, ls_h, ls_r_ohm, ld_h, ld_r_ohm, lout_h, lout_r_ohm, rg_ohm;
  real pair_ggs_s, pair_cgs_f, pair_ggd_s, pair_cgd_f, pair_ggb_s, pair_cgb_f;
  real pair_gsd_s, pair_csd_f, pair_gdb_s, pair_cdb_f, pair_gsb_s, pair_csb_f;
  real pair_gm_s, pair_gm_delay_s, pair_gmb_s, pair_gmb_delay_s, pair_alpha, pair_alpha_delay_s;
  real pair_gamma, bias_noise_a2hz, pair_id_a, pair_vd_v, pair_a2_a_v2, pair_a3_a_v3, pair_knee_v;
  real att_off_g_s, att_off_c_f, att_hi_g_s, att_hi_c_f, att_lo_g_s, att_lo_c_f;
  real att_hi_loss_db, att_lo_loss_db;
  real det_off_g_s, det_off_c_f, det_on_g_s, det_on_c_f, det_noise_a2hz, det_tap;
  real det_r_ohm, det_c_f, det_v0_v, det_n, det_zero_v, det_vrep_v, det_ceiling_v;
  real cmp_delay_s, idd_normal_a, idd_test_a, idd_pd_a, pd_s21_db, line_c_f, line_r_ohm;

  // detector filter nodes and tester lines
  real rep_node, det_node, rep_line, det_line;
  realtime updated_at = 0.0;
  bit settling = 1'b0;
  logic pins_closed = 1'b0;

  string read_names[$];
  real read_values[$];
  bit read_used[$];
  bit ready = 1'b0;

  function automatic real take(string name);
    for (int k = 0; k < read_names.size(); k++)
      if (read_names[k] == name) begin
        read_used[k] = 1'b1;
        return read_values[k];
      end
    $fatal(1, "ikalna_model: %s gives no %s", PARAMS, name);
    return 0.0;
  endfunction

  initial begin : read_parameters
    int file, fields, line_number;
    string line, name, token, rest;
    real value;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "ikalna_model: cannot open parameter file %s", PARAMS);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      name = "";
      token = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, token, rest);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "ikalna_model: %s:%0d: expected 'name value'", PARAMS, line_number);
      if ($sscanf(token, "%f%s", value, rest) != 1 || !finite(value))
        $fatal(1, "ikalna_model: %s:%0d: %s is not a number for %s", PARAMS, line_number, token, name);
      foreach (read_names[k])
        if (read_names[k] == name) $fatal(1, "ikalna_model: %s:%0d: %s given twice", PARAMS, line_number, name);
      read_names.push_back(name);
      read_values.push_back(value);
      read_used.push_back(1'b0);
    end
    $fclose(file);

    vdd_v = take("vdd_v");
    temp_c = take("temp_c");
    f0_hz = take("f0_hz");
    iref_a = take("iref_a");
    cin_f = take("cin_f");
    cex_f = take("cex_f");
    cout_f = take("cout_f");
    lg_h = take("lg_h");
    lg_r_ohm = take("lg_r_ohm");
    ls_h = take("ls_h");
    ls_r_ohm = take("ls_r_ohm");
    ld_h = take("ld_h");
    ld_r_ohm = take("ld_r_ohm");
    lout_h = take("lout_h");
    lout_r_ohm = take("lout_r_ohm");
    rg_ohm = take("rg_ohm");
    pair_ggs_s = take("pair_ggs_s");
    pair_cgs_f = take("pair_cgs_f");
    pair_ggd_s = take("pair_ggd_s");
    pair_cgd_f = take("pair_cgd_f");
    pair_ggb_s = take("pair_ggb_s");
    pair_cgb_f = take("pair_cgb_f");
    pair_gsd_s = take("pair_gsd_s");
    pair_csd_f = take("pair_csd_f");
    pair_gdb_s = take("pair_gdb_s");
    pair_cdb_f = take("pair_cdb_f");
    pair_gsb_s = take("pair_gsb_s");
    pair_csb_f = take("pair_csb_f");
    pair_gm_s = take("pair_gm_s");
    pair_gm_delay_s = take("pair_gm_delay_s");
    pair_gmb_s = take("pair_gmb_s");
    pair_gmb_delay_s = take("pair_gmb_delay_s");
    pair_alpha = take("pair_alpha");
    pair_alpha_delay_s = take("pair_alpha_delay_s");
    pair_gamma = take("pair_gamma");
    bias_noise_a2hz = take("bias_noise_a2hz");
    pair_id_a = take("pair_id_a");
    pair_vd_v = take("pair_vd_v");
    pair_a2_a_v2 = take("pair_a2_a_v2");
    pair_a3_a_v3 = take("pair_a3_a_v3");
    pair_knee_v = take("pair_knee_v");
    att_off_g_s = take("att_off_g_s");
    att_off_c_f = take("att_off_c_f");
    att_hi_g_s = take("att_hi_g_s");
    att_hi_c_f = take("att_hi_c_f");
    att_lo_g_s = take("att_lo_g_s");
    att_lo_c_f = take("att_lo_c_f");
    att_hi_loss_db = take("att_hi_loss_db");
    att_lo_loss_db = take("att_lo_loss_db");
    det_off_g_s = take("det_off_g_s");
    det_off_c_f = take("det_off_c_f");
    det_on_g_s = take("det_on_g_s");
    det_on_c_f = take("det_on_c_f");
    det_noise_a2hz = take("det_noise_a2hz");
    det_tap = take("det_tap");
    det_r_ohm = take("det_r_ohm");
    det_c_f = take("det_c_f");
    det_v0_v = take("det_v0_v");
    det_n = take("det_n");
    det_zero_v = take("det_zero_v");
    det_vrep_v = take("det_vrep_v");
    det_ceiling_v = take("det_ceiling_v");
    cmp_delay_s = take("cmp_delay_s");
    idd_normal_a = take("idd_normal_a");
    idd_test_a = take("idd_test_a");
    idd_pd_a = take("idd_pd_a");
    pd_s21_db = take("pd_s21_db");
    line_c_f = take("line_c_f");
    line_r_ohm = take("line_r_ohm");

    foreach (read_names[k])
      if (!read_used[k]) $fatal(1, "ikalna_model: %s: unknown parameter %s", PARAMS, read_names[k]);
    if (det_r_ohm <= 0 || det_c_f <= 0 || det_n <= 0 || line_c_f <= 0 || line_r_ohm <= 0 || iref_a <= 0)
      $fatal(1, "ikalna_model: %s: detector, line and reference values must be positive", PARAMS);

    // filter nodes start at the supply, tester lines discharged
    rep_node = vdd;
    det_node = vdd;
    rep_line = 0.0;
    det_line = 0.0;
    updated_at = $realtime;
    ready = 1'b1;
  end

  // control lines as the kit gates of the top form them: pd gates test_en, and a step passes only
  // with test_en high and pd low

  wire det_on = test_en & ~pd;

  // small-signal network
  // the pair keeps its feedback through Cgd and the source-drain admittance, which moves S21 by
  // 1.7 dB at tt

  typedef struct packed {
    complex_t gate;
    complex_t source;
    complex_t drain;
    complex_t out;
  } nodes_t;

  real w;
  complex_t z_source, z_feed, z_lg, z_ls, z_ld, z_lout, z_out, z_cout;
  complex_t y_gs, y_gd, y_gb, y_sd, y_db, y_sb, y_ct, y_det;
  complex_t y_rfin, gm, gmb, alpha;
  real bias_scale;

  task automatic network(input real f, input bit detector_on, input bit high_step, input bit low_step,
                         input real reference);
    w = 2.0 * PI * f;
    // gm and gmb scale from iref_a with the root of the reference, as in strong inversion
    bias_scale = reference > 0.0 ? $sqrt(reference / iref_a) : 0.0;

    y_rfin = admittance(att_off_g_s, att_off_c_f, w);
    if (high_step) y_rfin = cadd(y_rfin, admittance(att_hi_g_s - att_off_g_s, att_hi_c_f - att_off_c_f, w));
    if (low_step) y_rfin = cadd(y_rfin, admittance(att_lo_g_s - att_off_g_s, att_lo_c_f - att_off_c_f, w));
    z_source = cinv(cadd(cx(1.0 / R0), y_rfin));
    z_lg = impedance(lg_r_ohm, lg_h, w);
    z_feed = cadd(cadd(z_source, cinv(cx(0.0, w * cin_f))), z_lg);

    y_gs = admittance(pair_ggs_s, pair_cgs_f, w);
    y_gd = admittance(pair_ggd_s, pair_cgd_f, w);
    y_gb = admittance(pair_ggb_s, pair_cgb_f, w);
    y_sd = admittance(pair_gsd_s, pair_csd_f, w);
    y_db = admittance(pair_gdb_s, pair_cdb_f, w);
    y_sb = admittance(pair_gsb_s, pair_csb_f, w);
    gm = polar(bias_scale * pair_gm_s, -w * pair_gm_delay_s);
    gmb = polar(bias_scale * pair_gmb_s, -w * pair_gmb_delay_s);
    alpha = polar(pair_alpha, -w * pair_alpha_delay_s);
    y_ct = cadd(cx(0.0, w * cex_f), y_gs);

    z_ls = impedance(ls_r_ohm, ls_h, w);
    z_ld = impedance(ld_r_ohm, ld_h, w);
    z_lout = impedance(lout_r_ohm, lout_h, w);
    z_out = cinv(cadd(cinv(z_lout), cx(1.0 / R0)));
    z_cout = cinv(cx(0.0, w * cout_f));
    y_det = detector_on ? admittance(det_on_g_s, det_on_c_f, w) : admittance(det_off_g_s, det_off_c_f, w);
  endtask

  // node voltages for currents injected at the gate, the source, the drain and rfout
  function automatic nodes_t respond(complex_t j_gate, complex_t j_source, complex_t j_drain, complex_t j_out);
    complex_t y_drain, y_gate, y_src, k_gate, k_source, k_drain;
    complex_t a11, a12, a21, a22, b1, b2, determinant;
    nodes_t v;

    // rfout's current seen at the drain through Cout
    j_drain = cadd(j_drain, cmul(j_out, cdiv(z_out, cadd(z_out, z_cout))));

    // drain node in terms of the gate and source
    y_drain = cadd(cadd(cadd(y_db, y_gd), cadd(y_sd, cinv(z_ld))), cadd(y_det, cinv(cadd(z_cout, z_out))));
    k_gate = cdiv(csub(y_gd, cmul(alpha, gm)), y_drain);
    k_source = cdiv(cadd(cmul(alpha, cadd(gm, gmb)), y_sd), y_drain);
    k_drain = cdiv(j_drain, y_drain);

    // gate and source nodes with the drain eliminated
    y_gate = cadd(cadd(cinv(z_feed), y_gb), cadd(y_ct, y_gd));
    y_src = cadd(cadd(cadd(cinv(z_ls), y_sb), cadd(y_ct, y_sd)), cadd(gm, gmb));
    a11 = csub(y_gate, cmul(y_gd, k_gate));
    a12 = csub(cscale(y_ct, -1.0), cmul(y_gd, k_source));
    a21 = csub(cscale(cadd(y_ct, gm), -1.0), cmul(y_sd, k_gate));
    a22 = csub(y_src, cmul(y_sd, k_source));
    b1 = cadd(j_gate, cmul(y_gd, k_drain));
    b2 = cadd(j_source, cmul(y_sd, k_drain));
    determinant = csub(cmul(a11, a22), cmul(a12, a21));

    v.gate = cdiv(csub(cmul(b1, a22), cmul(a12, b2)), determinant);
    v.source = cdiv(csub(cmul(a11, b2), cmul(a21, b1)), determinant);
    v.drain = cadd(cadd(cmul(k_gate, v.gate), cmul(k_source, v.source)), k_drain);
    v.out = cdiv(cadd(cmul(v.drain, z_out), cmul(cmul(j_out, z_out), z_cout)), cadd(z_out, z_cout));
    return v;
  endfunction

  // responses to a unit incident wave at rfin
  function automatic nodes_t per_wave();
    return respond(cdiv(cscale(z_source, 2.0 / R0), z_feed), cx(0.0), cx(0.0), cx(0.0));
  endfunction

  function automatic real power_out(nodes_t v);
    return cabs(v.out) * cabs(v.out);
  endfunction

  // noise figure with a noiseless load, as in the noise bench
  function automatic real noise_figure();
    real kelvin, source, added;
    complex_t zero, gate_port;
    nodes_t v;
    kelvin = temp_c + 273.15;
    zero = cx(0.0);

    v = respond(cdiv(cscale(z_source, 1.0 / R0), z_feed), zero, zero, zero);
    source = 4.0 * BOLTZMANN * T0 * R0 * power_out(v);

    // injector conductance at rfin and the loss of Lg
    v = respond(cdiv(z_source, z_feed), zero, zero, zero);
    added = 4.0 * BOLTZMANN * kelvin * att_off_g_s * power_out(v);
    v = respond(cinv(z_feed), zero, zero, zero);
    added += 4.0 * BOLTZMANN * kelvin * lg_r_ohm * power_out(v);

    // bias at the gate, and the gate resistance as a voltage in series with the pair's gate
    v = respond(cx(1.0), zero, zero, zero);
    added += bias_noise_a2hz * power_out(v);
    gate_port = cadd(cadd(y_gb, y_gs), y_gd);
    v = respond(cscale(gate_port, -1.0), cadd(y_gs, gm), csub(y_gd, cmul(alpha, gm)), zero);
    added += 4.0 * BOLTZMANN * kelvin * rg_ohm * power_out(v);

    // channel noise from drain to source
    v = respond(zero, cx(1.0), cx(-1.0), zero);
    added += 4.0 * BOLTZMANN * kelvin * pair_gamma * cabs(gm) * power_out(v);

    // losses of Ls, Ld and Lout, and the detector tap
    v = respond(zero, cinv(z_ls), zero, zero);
    added += 4.0 * BOLTZMANN * kelvin * ls_r_ohm * power_out(v);
    v = respond(zero, zero, cinv(z_ld), zero);
    added += 4.0 * BOLTZMANN * kelvin * ld_r_ohm * power_out(v);
    v = respond(zero, zero, cx(1.0), zero);
    added += det_noise_a2hz * power_out(v);
    v = respond(zero, zero, zero, cinv(z_lout));
    added += 4.0 * BOLTZMANN * kelvin * lout_r_ohm * power_out(v);

    return 10.0 * $log10(1.0 + added / source);
  endfunction

  // nonlinearity
  // the loop that Ls closes is taken at the tone frequency for the second-order products too

  complex_t loop_gain, feedback, swing_per_wave, b1, b3;
  real drain_per_wave, out_per_wave, headroom;

  task automatic nonlinearity();
    nodes_t signal, internal;
    complex_t swing_open;
    signal = per_wave();
    internal = respond(cx(0.0), cx(1.0), cx(-1.0), cx(0.0));
    swing_per_wave = csub(signal.gate, signal.source);
    drain_per_wave = cabs(signal.drain);
    out_per_wave = cabs(signal.out);
    // closed-loop swing per ampere of drain current
    feedback = csub(internal.gate, internal.source);
    feedback = cdiv(cscale(feedback, -1.0), cadd(cx(1.0), cmul(feedback, gm)));
    loop_gain = cmul(gm, feedback);
    swing_open = cmul(swing_per_wave, cadd(cx(1.0), loop_gain));
    b1 = cdiv(gm, cadd(cx(1.0), loop_gain));
    b3 = csub(cscale(cadd(cx(1.0), loop_gain), pair_a3_a_v3),
              cscale(feedback, 2.0 * pair_a2_a_v2 * pair_a2_a_v2));
    for (int k = 0; k < 5; k++) b3 = cdiv(b3, cadd(cx(1.0), loop_gain));
    swing_per_wave = swing_open;
    headroom = pair_vd_v - pair_knee_v;
  endtask

  // incident wave amplitude of the third-order intercept, from the cubic alone
  function automatic real intercept_wave();
    return $sqrt(4.0 / 3.0 * cabs(b1) / cabs(b3)) / cabs(swing_per_wave);
  endfunction

  // output amplitude for an incident wave amplitude, with the cubic's compression and the knee
  function automatic real compressed_out(real wave);
    real open_swing, compression, gain, drain, limited, ratio;
    open_swing = wave * cabs(swing_per_wave);

    // describing function of the cubic, held at its peak output beyond it
    compression = 0.75 * re(cdiv(b3, b1)) * open_swing * open_swing;
    gain = 1.0 + compression;
    if (compression < -1.0 / 3.0) gain = 2.0 / 3.0 / $sqrt(-3.0 * compression);

    // knee as a symmetric limiter
    drain = wave * drain_per_wave * gain;
    limited = drain;
    if (drain > headroom) begin
      ratio = headroom / drain;
      limited = drain * 2.0 / PI * ($asin(ratio) + ratio * $sqrt(1.0 - ratio * ratio));
    end
    return drain > 0.0 ? wave * out_per_wave * gain * limited / drain : 0.0;
  endfunction

  // detector law, cut at the ceiling because the weak-inversion law grows without bound
  function automatic real detector_level(real drain_amplitude);
    real ut, level;
    ut = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    level = det_v0_v * (bessel_i0(det_tap * drain_amplitude / (det_n * ut)) - 1.0);
    return det_zero_v + (level < det_ceiling_v ? level : det_ceiling_v);
  endfunction

  // rf, noise and supply

  real wave, drain_amplitude, iip3_dbm, nf_on_db, level_target, rep_target, det_target;
  real network_freq = -1.0, network_iref = -1.0;
  logic [2:0] network_state = 3'bxxx;

  // the step losses are defined into 50 ohm beside the termination, so the injected wave is
  // scaled by |1 + y_rfin R0/2|. an injected tone and a tone at rfin are taken in phase
  real inject_hi, inject_lo;
  bit warned = 1'b0;

  task automatic update();
    real out;
    logic lna_on, detector_on, hi_on, lo_on;
    bit known;
    lna_on = ~pd;
    detector_on = test_en & ~pd;
    hi_on = att_hi & test_en & ~pd;
    lo_on = att_lo & test_en & ~pd;
    // $isunknown misreads these block variables in Icarus 13, so an xor reduction tests them
    known = (^{lna_on, detector_on, hi_on, lo_on}) !== 1'bx;
    advance();
    if (!known || !finite(vdd) || !finite(iref) || !finite(rfin) || !finite(tport) || !(freq > 0.0)) begin
      rfout = nan();
      nf_db = nan();
      idd = nan();
      drain_amplitude = nan();
      iip3_dbm = nan();
    end else if (lna_on === 1'b0) begin
      // off, the amplifier is a lossy passive network, whose noise figure is its loss
      rfout = rfin * 10.0 ** (pd_s21_db / 20.0);
      nf_db = -pd_s21_db;
      idd = idd_pd_a + iref;
      drain_amplitude = 0.0;
      iip3_dbm = nan();
    end else begin
      // the network is solved again only when the frequency, bias or state moves
      if (freq != network_freq || iref != network_iref || {detector_on, hi_on, lo_on} !== network_state) begin
        if (!warned && $abs(freq / f0_hz - 1.0) > 0.2) begin
          $warning("ikalna_model: %g Hz is far from the %g Hz of the parameters, which it extrapolates", freq, f0_hz);
          warned = 1'b1;
        end
        network(freq, detector_on, hi_on, lo_on, iref);
        nonlinearity();
        nf_on_db = noise_figure();
        inject_hi = hi_on ? 10.0 ** (-att_hi_loss_db / 20.0) * cabs(cadd(cx(1.0), cscale(y_rfin, R0 / 2.0))) : 0.0;
        inject_lo = lo_on ? 10.0 ** (-att_lo_loss_db / 20.0) * cabs(cadd(cx(1.0), cscale(y_rfin, R0 / 2.0))) : 0.0;
        network_freq = freq;
        network_iref = iref;
        network_state = {detector_on, hi_on, lo_on};
      end
      wave = rfin + tport * (inject_hi + inject_lo);
      out = compressed_out(wave);
      rfout = out;
      drain_amplitude = out_per_wave > 0.0 ? out * drain_per_wave / out_per_wave : 0.0;
      nf_db = nf_on_db;
      iip3_dbm = 10.0 * $log10(intercept_wave() ** 2 / (2.0 * R0) * 1e3);
      // the pair's share of the supply follows the reference through the 1:50 mirror
      idd = idd_normal_a + pair_id_a * (iref / iref_a - 1.0) + iref
          + (detector_on === 1'b1 ? idd_test_a - idd_normal_a : 0.0);
    end
    retarget(known, detector_on === 1'b1);
  endtask

  // a level-sensitive start, so that no change at time 0 is missed
  initial begin : rf
    wait (ready);
    forever begin
      update();
      @(vdd, iref, freq, rfin, tport, pd, test_en, att_hi, att_lo);
    end
  end

  // detector filters and tester pins

  function automatic real approach(real level, real target, real seconds, real tau);
    if (!finite(target)) return target;
    if (!finite(level)) return target;
    return target + (level - target) * $exp(-seconds / tau);
  endfunction

  task automatic retarget(bit known, bit detector_on);
    if (!finite(vdd) || !known) begin
      rep_target = nan();
      det_target = nan();
    end else if (detector_on) begin
      rep_target = vdd - (vdd_v - det_vrep_v);
      level_target = detector_level(drain_amplitude);
      det_target = rep_target - level_target;
    end else begin
      // the loads pull both nodes to vdd while the detector is off
      rep_target = vdd;
      det_target = vdd;
    end
    settling = 1'b1;
  endtask

  task automatic advance();
    real seconds, tau, share, line_tau, rep_goal, det_goal;
    seconds = ($realtime - updated_at) * 1e-9;
    updated_at = $realtime;
    line_tau = line_r_ohm * line_c_f;
    if (pins_closed === 1'b1) begin
      share = line_r_ohm / (line_r_ohm + det_r_ohm);
      tau = det_r_ohm * line_r_ohm / (det_r_ohm + line_r_ohm) * (det_c_f + line_c_f);
      rep_goal = rep_target * share;
      det_goal = det_target * share;
      rep_node = approach(rep_node, rep_goal, seconds, tau);
      det_node = approach(det_node, det_goal, seconds, tau);
      rep_line = rep_node;
      det_line = det_node;
    end else begin
      tau = det_r_ohm * det_c_f;
      rep_node = approach(rep_node, rep_target, seconds, tau);
      det_node = approach(det_node, det_target, seconds, tau);
      rep_line = approach(rep_line, 0.0, seconds, line_tau);
      det_line = approach(det_line, 0.0, seconds, line_tau);
      if (pins_closed !== 1'b0) begin
        rep_line = nan();
        det_line = nan();
      end
    end
    if (pins_closed !== 1'b1) begin
      rep_goal = rep_target;
      det_goal = det_target;
    end
    // nothing settles towards an unknown level, so the steps stop until it is known again
    settling = finite(rep_goal) && finite(det_goal) &&
               ($abs(rep_node - rep_goal) > 1e-7 || $abs(det_node - det_goal) > 1e-7);
    vrep = rep_line;
    vdet = det_line;
  endtask

  // the gate closing shares charge between a filter node and its line
  initial begin : pins
    wait (ready);
    forever begin
      advance();
      pins_closed = pins_on;
      if (pins_closed === 1'b1) begin
        rep_node = (rep_node * det_c_f + rep_line * line_c_f) / (det_c_f + line_c_f);
        det_node = (det_node * det_c_f + det_line * line_c_f) / (det_c_f + line_c_f);
        rep_line = rep_node;
        det_line = det_node;
      end
      settling = 1'b1;
      advance();
      @(pins_on);
    end
  end

  initial begin : filters
    wait (ready);
    forever begin
      wait (settling);
      #(STEP);
      advance();
    end
  end

  // comparator: decides at the rising edge of strobe and is held clear while the detector is off

  logic decision = 1'bx;

  always_comb cmp_q = det_on === 1'b0 ? 1'b0 : det_on === 1'b1 ? decision : 1'bx;

  initial forever begin
    if (det_on !== 1'b1) decision = det_on === 1'b0 ? 1'b0 : 1'bx;
    @(det_on);
  end

  always @(posedge strobe) begin : decide
    logic taken;
    if (det_on !== 1'b0) begin
      advance();
      if (det_on !== 1'b1 || strobe !== 1'b1 || !finite(vthp) || !finite(vthn)
          || !finite(rep_node) || !finite(det_node))
        taken = 1'bx;
      else
        taken = (rep_node - det_node) > (vthp - vthn);
      #(cmp_delay_s * 1e9);
      if (det_on === 1'b1) decision = taken;
    end
  end

endmodule
