`timescale 1ns / 1ps

module ikalna_model_tb;

  localparam real F_TONE = 2.44e9;
  localparam real R0 = 50.0;
  localparam real DET_RFOUT_DBM = -19.0;
  localparam real SMALL_DBM = -60.0;

  real vdd = 0.0, iref = 0.0, freq = F_TONE, rfin = 0.0, tport = 0.0, vthp = 0.0, vthn = 0.0;
  real rfout, nf_db, idd, vdet, vrep;
  logic pd = 1'b0, test_en = 1'b0, att_hi = 1'b0, att_lo = 1'b0, strobe = 1'b0, pins_on = 1'b0;
  logic cmp_q;

  ikalna_model dut (
    .vdd(vdd), .iref(iref), .freq(freq), .rfin(rfin), .tport(tport), .rfout(rfout), .nf_db(nf_db),
    .idd(idd), .pd(pd), .test_en(test_en), .att_hi(att_hi), .att_lo(att_lo), .strobe(strobe),
    .pins_on(pins_on), .vthp(vthp), .vthn(vthn), .cmp_q(cmp_q), .vdet(vdet), .vrep(vrep)
  );

  function automatic real wave_of(real dbm);
    return $sqrt(10.0 ** (dbm / 10.0) * 1e-3 * 2.0 * R0);
  endfunction

  function automatic real dbm_of(real wave);
    return 10.0 * $log10(wave * wave / (2.0 * R0) * 1e3);
  endfunction

  function automatic real gain_db();
    return 20.0 * $log10(rfout / rfin);
  endfunction

  task automatic check(bit good, string what);
    if (!good) $fatal(1, "ikalna_model_tb: %s", what);
  endtask

  task automatic strobe_once();
    #20 strobe = 1'b1;
    #20 strobe = 1'b0;
    #20;
  endtask

  real s21_db, small_gain, previous_gain, previous_dbm, p1db_dbm, level, zero_level, tau_ns, start, drive;

  initial begin
    #1;
    vdd = dut.vdd_v;
    iref = dut.iref_a;
    vthp = vdd;
    vthn = vdd;

    // small signal, normal operation
    rfin = wave_of(SMALL_DBM);
    #1;
    s21_db = gain_db();
    $display("s21_db = %.6g", s21_db);
    $display("nf_db = %.6g", nf_db);
    $display("idd_ma = %.6g", idd * 1e3);
    $display("iip3_dbm = %.6g", dut.iip3_dbm);

    // compression, sweeping the available input power up from -40 dBm in 0.05 dB steps
    small_gain = s21_db;
    p1db_dbm = 0.0 / 0.0;
    previous_dbm = -40.0;
    previous_gain = small_gain;
    for (real dbm = -40.0; dbm <= 20.0; dbm += 0.05) begin
      rfin = wave_of(dbm);
      #1;
      if (gain_db() <= small_gain - 1.0) begin
        p1db_dbm = previous_dbm
                 + (dbm - previous_dbm) * (previous_gain - (small_gain - 1.0)) / (previous_gain - gain_db());
        break;
      end
      previous_dbm = dbm;
      previous_gain = gain_db();
    end
    check(p1db_dbm == p1db_dbm, "no 1 dB compression below +20 dBm");
    $display("p1db_dbm = %.6g", p1db_dbm);

    // tport to rfout through each step, rfin terminated
    rfin = 0.0;
    tport = wave_of(SMALL_DBM);
    test_en = 1'b1;
    att_hi = 1'b1;
    #1;
    check(cmp_q === 1'b0, "cmp_q is not clear when test_en rises");
    $display("step_hi_db = %.6g", 20.0 * $log10(rfout / tport));
    att_hi = 1'b0;
    att_lo = 1'b1;
    #1;
    $display("step_lo_db = %.6g", 20.0 * $log10(rfout / tport));
    att_lo = 1'b0;
    test_en = 1'b0;

    // steps held off while test_en is low
    att_hi = 1'b1;
    #1;
    check(rfout == 0.0, "the 15 dB step injects while test_en is low");
    att_hi = 1'b0;
    att_lo = 1'b1;
    #1;
    check(rfout == 0.0, "the 25 dB step injects while test_en is low");
    att_lo = 1'b0;
    tport = 0.0;

    // detector at -19 dBm delivered into the rfout load, as the detector bench sets it
    rfin = wave_of(SMALL_DBM);
    test_en = 1'b1;
    #1;
    drive = wave_of(DET_RFOUT_DBM - gain_db());
    rfin = drive;
    #1;
    check($abs(dbm_of(rfout) - DET_RFOUT_DBM) < 0.05, "rfout is not at the detector's level");
    #3000;
    level = dut.rep_node - dut.det_node;
    $display("det_mv = %.6g", level * 1e3);
    $display("s21_test_db = %.6g", gain_db());

    // the level settles with the filter's time constant
    tau_ns = dut.det_r_ohm * dut.det_c_f * 1e9;
    rfin = 0.0;
    #3000;
    zero_level = dut.rep_node - dut.det_node;
    rfin = drive;
    start = $realtime;
    wait (dut.rep_node - dut.det_node >= zero_level + (1.0 - $exp(-1.0)) * (level - zero_level));
    check($abs(($realtime - start) / tau_ns - 1.0) < 0.05, "the detector does not settle in one time constant");
    $display("det_tau_ns = %.6g", $realtime - start);
    #3000;

    // comparator: high above the threshold, low below it, cleared with test_en
    vthp = vdd - 0.25;
    vthn = vthp - 0.5 * level;
    strobe_once();
    check(cmp_q === 1'b1, "cmp_q is not high with the level above the threshold");
    vthn = vthp - 2.0 * level;
    strobe_once();
    check(cmp_q === 1'b0, "cmp_q is not low with the level below the threshold");
    vthn = vthp - 0.5 * level;
    strobe_once();
    test_en = 1'b0;
    #1;
    check(cmp_q === 1'b0, "cmp_q is not cleared while test_en is low");
    test_en = 1'bx;
    #1;
    check(cmp_q === 1'bx && rfout != rfout, "an unknown test_en is hidden");
    test_en = 1'b1;
    strobe = 1'bx;
    #20;
    check(cmp_q === 1'bx, "an unknown strobe is hidden");
    strobe = 1'b0;
    test_en = 1'b0;
    #1;

    // pins follow the filter levels only while pins_on is high
    test_en = 1'b1;
    #3000;
    pins_on = 1'b1;
    #20000;
    check($abs((vrep - vdet) - (dut.rep_node - dut.det_node)) < 1e-6, "the pins do not carry the filter levels");
    check(vrep - vdet > 0.9 * level, "the pins lost the detector level");
    pins_on = 1'b0;
    test_en = 1'b0;

    // power-down
    pd = 1'b1;
    iref = 0.0;
    rfin = wave_of(SMALL_DBM);
    #1;
    check($abs(gain_db() - dut.pd_s21_db) < 1e-6, "pd does not give the off isolation");
    check($abs(idd - dut.idd_pd_a) < 1e-12, "pd does not give the power-down current");
    $display("pd_idd_ua = %.6g", idd * 1e6);
    $finish;
  end

endmodule
