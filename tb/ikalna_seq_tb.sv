`timescale 1ns / 1ps

module ikalna_seq_tb;

  localparam realtime Period = 20.0;
  localparam realtime DoneLimit = 2000.0;
  localparam realtime TimeLimit = 400000.0;
  // the tester's 20 pF line settles through the filter's 166 kohm with a time constant near
  // 3.4 us once the pins close, so a held level is read 20 us after each step
  localparam realtime LevelSettle = 20000.0;

  // tester
  localparam real Vdd = 1.8;
  localparam real Iref = 100e-6;
  localparam real Freq = 2.44e9;
  // -15 dBm available from 50 ohm
  localparam real ToneAmplitude = 0.05623;
  localparam real Threshold = 0.06;
  // vthp at the zero-state vrep fit of the whole-circuit bench
  localparam real ThresholdHigh = 1.1165 * Vdd - 0.3559;
  localparam real ThresholdLow = ThresholdHigh - Threshold;
  localparam real ZeroMax = 0.005;

  // parts, from the parameter files that tb/logic.sh writes into the run folder
  typedef enum int {LOW_GAIN, TYPICAL, HIGH_GAIN} part_t;

  function automatic logic [1:0] expected(input part_t chosen);
    case (chosen)
      LOW_GAIN: return 2'b00;
      TYPICAL: return 2'b10;
      default: return 2'b11;
    endcase
  endfunction

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic [1:0] hold_sel = 2'd0;
  logic cmp_q;

  logic test_en, att_hi, att_lo, strobe, pins_on, done;
  logic [1:0] result;

  real vdd = Vdd;
  real iref;
  real freq = Freq;
  real rfin = 0.0;
  real tport = ToneAmplitude;
  real vthp = ThresholdHigh;
  real vthn = ThresholdLow;

  part_t part = TYPICAL;
  logic cmp_low, cmp_typical, cmp_high;
  real vdet_low, vdet_typical, vdet_high;
  real vrep_low, vrep_typical, vrep_high;
  real rfout_low, rfout_typical, rfout_high;
  real nf_low, nf_typical, nf_high;
  real idd_low, idd_typical, idd_high;
  real vdet, vrep;

  int failures = 0;
  bit reset_checked = 1'b0;
  realtime last_rise = 0.0;
  realtime start_time, done_time;

  ikalna_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .pd(pd),
    .hold_sel(hold_sel),
    .cmp_q(cmp_q),
    .test_en(test_en),
    .att_hi(att_hi),
    .att_lo(att_lo),
    .strobe(strobe),
    .pins_on(pins_on),
    .result(result),
    .done(done)
  );

  // the tester gates the reference off with pd
  assign iref = pd ? 0.0 : Iref;

  // three parts under the same controls
  ikalna_model #(.PARAMS("low_gain.params")) part_low (
    .vdd(vdd), .iref(iref), .freq(freq), .rfin(rfin), .tport(tport),
    .rfout(rfout_low), .nf_db(nf_low), .idd(idd_low),
    .pd(pd), .test_en(test_en), .att_hi(att_hi), .att_lo(att_lo), .strobe(strobe),
    .pins_on(pins_on), .vthp(vthp), .vthn(vthn),
    .cmp_q(cmp_low), .vdet(vdet_low), .vrep(vrep_low)
  );

  ikalna_model #(.PARAMS("typical.params")) part_typical (
    .vdd(vdd), .iref(iref), .freq(freq), .rfin(rfin), .tport(tport),
    .rfout(rfout_typical), .nf_db(nf_typical), .idd(idd_typical),
    .pd(pd), .test_en(test_en), .att_hi(att_hi), .att_lo(att_lo), .strobe(strobe),
    .pins_on(pins_on), .vthp(vthp), .vthn(vthn),
    .cmp_q(cmp_typical), .vdet(vdet_typical), .vrep(vrep_typical)
  );

  ikalna_model #(.PARAMS("high_gain.params")) part_high (
    .vdd(vdd), .iref(iref), .freq(freq), .rfin(rfin), .tport(tport),
    .rfout(rfout_high), .nf_db(nf_high), .idd(idd_high),
    .pd(pd), .test_en(test_en), .att_hi(att_hi), .att_lo(att_lo), .strobe(strobe),
    .pins_on(pins_on), .vthp(vthp), .vthn(vthn),
    .cmp_q(cmp_high), .vdet(vdet_high), .vrep(vrep_high)
  );

  always @*
    case (part)
      LOW_GAIN: begin
        cmp_q = cmp_low;
        vdet = vdet_low;
        vrep = vrep_low;
      end
      HIGH_GAIN: begin
        cmp_q = cmp_high;
        vdet = vdet_high;
        vrep = vrep_high;
      end
      default: begin
        cmp_q = cmp_typical;
        vdet = vdet_typical;
        vrep = vrep_typical;
      end
    endcase

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) last_rise = $realtime;

  // output checks
  wire [7:0] outputs = {test_en, att_hi, att_lo, strobe, pins_on, result, done};

  always @(negedge clk)
    if (reset_checked && ^outputs === 1'bx) begin
      failures++;
      $display("%t failed: expected known outputs, got %b", $realtime, outputs);
    end

  // registered outputs move only on a clock edge, or on the asynchronous reset
  always @(outputs)
    if (rst_n === 1'b1 && reset_checked && $realtime != last_rise) begin
      failures++;
      $display("%t failed: expected outputs to move only on a clock edge", $realtime);
    end

  always @(negedge clk) begin
    if (att_hi && att_lo) begin
      failures++;
      $display("%t failed: expected one step at most, got both", $realtime);
    end
    if ((strobe || att_hi || att_lo || pins_on) && !test_en) begin
      failures++;
      $display("%t failed: expected controls low with test_en low", $realtime);
    end
  end

  // controls stay low once pd has passed the synchroniser
  int pd_cycles = 0;

  always @(negedge clk) begin
    pd_cycles = pd ? pd_cycles + 1 : 0;
    if (pd_cycles > 3 && {test_en, att_hi, att_lo, strobe, pins_on} != 5'b0) begin
      failures++;
      $display("%t failed: expected controls low under pd", $realtime);
    end
  end

  task automatic check(input bit condition, input string expectation);
    if (!condition) begin
      failures++;
      $display("%t failed: expected %s (outputs %b)", $realtime, expectation, outputs);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic check_idle_controls(input string expectation);
    check({test_en, att_hi, att_lo, strobe, pins_on} == 5'b0, expectation);
  endtask

  function automatic string millivolts(input real level);
    return $sformatf("%0.1f mV", level * 1e3);
  endfunction

  // start edge away from the clock edge by offset
  task automatic raise_start(input realtime offset);
    @(negedge clk);
    #(offset);
    start = 1'b1;
    start_time = $realtime;
  endtask

  // the previous run's done stays high until the new start edge has passed the synchroniser
  task automatic wait_start;
    for (int i = 0; i < 5 && !test_en; i++) @(negedge clk);
    check(test_en && !done, "run started, done low");
  endtask

  task automatic wait_done(output bit seen);
    seen = 1'b0;
    for (int i = 0; i < 150 && !seen; i++) begin
      @(posedge clk);
      #1;
      if (done) begin
        seen = 1'b1;
        done_time = $realtime - 1.0;
      end
    end
  endtask

  // one full run on one part, checking each phase and its length
  task automatic run_sequence(input part_t chosen, input realtime offset);
    int phase_length[4];
    int phase = 0;
    int previous = -1;
    bit order_ok = 1'b1;

    foreach (phase_length[i]) phase_length[i] = 0;
    part = chosen;
    raise_start(offset);
    wait_start();

    for (int i = 0; i < 150 && !done; i++) begin
      case ({test_en, att_hi, att_lo, strobe, done})
        5'b11000: phase = 0;
        5'b11010: phase = 1;
        5'b10100: phase = 2;
        5'b10110: phase = 3;
        5'b00000: phase = -1;
        default: phase = 4;
      endcase
      if (phase >= 0 && phase < 4) begin
        if (phase != previous && phase != previous + 1) order_ok = 1'b0;
        phase_length[phase]++;
        previous = phase;
      end else if (phase == 4) begin
        order_ok = 1'b0;
      end
      @(negedge clk);
    end

    check(done, "done raised");
    check(order_ok, "settle high, strobe high, settle low, strobe low in order");
    check(phase_length[0] == 40, $sformatf("settle high of 40 cycles, got %0d", phase_length[0]));
    check(phase_length[1] == 1, $sformatf("strobe high of 1 cycle, got %0d", phase_length[1]));
    check(phase_length[2] == 30, $sformatf("settle low of 30 cycles, got %0d", phase_length[2]));
    check(phase_length[3] == 1, $sformatf("strobe low of 1 cycle, got %0d", phase_length[3]));
    check(result == expected(chosen),
          $sformatf("result %b from %s, got %b", expected(chosen), chosen.name(), result));
  endtask

  task automatic check_done_time;
    bit seen;
    part = TYPICAL;
    raise_start(Period * 0.93);
    wait_start();
    wait_done(seen);
    check(seen, "done raised");
    $display("%t done %0.1f ns after start", $realtime, done_time - start_time);
    check(done_time - start_time <= DoneLimit,
          $sformatf("done within %0.0f ns of start, got %0.1f ns", DoneLimit, done_time - start_time));
  endtask

  task automatic end_run;
    start = 1'b0;
    cycles(5);
  endtask

  // the held level of each step must agree with the bit that its strobe took
  task automatic check_hold(input part_t chosen);
    real level[3];
    real zero_vrep, zero_vdet;
    logic [1:0] want, held;

    want = expected(chosen);

    run_sequence(chosen, 4.0);
    held = result;
    for (int step = 0; step < 4; step++) begin
      #3.1 hold_sel = 2'(step);
      cycles(6);
      check(done && result == want,
            $sformatf("done and result %b held at step %0d", want, step));
      check(strobe == 1'b0, $sformatf("no strobe at step %0d", step));
      case (step)
        0: check({test_en, pins_on, att_hi, att_lo} == 4'b1110, "test_en, pins_on and att_hi at step 0");
        1: check({test_en, pins_on, att_hi, att_lo} == 4'b1101, "test_en, pins_on and att_lo at step 1");
        2: check({test_en, pins_on, att_hi, att_lo} == 4'b1100, "test_en and pins_on alone at step 2");
        3: check({test_en, pins_on, att_hi, att_lo} == 4'b0000, "test circuits off at step 3");
      endcase
      #(LevelSettle);
      if (step < 3) level[step] = vrep - vdet;
      if (step == 2) begin
        zero_vrep = vrep;
        zero_vdet = vdet;
      end
    end

    // with the pins open the lines keep the zero reading's charge and drain slowly through the
    // tester's 10 Mohm, so they sit a little below it and still read zero
    check(vrep < zero_vrep && vrep > 0.9 * zero_vrep && vdet < zero_vdet && vdet > 0.9 * zero_vdet,
          $sformatf("open pins drifting down from the zero reading's %0.4f V and %0.4f V, got %0.4f V and %0.4f V",
                    zero_vrep, zero_vdet, vrep, vdet));
    check(vrep - vdet > -ZeroMax && vrep - vdet < ZeroMax,
          $sformatf("open pins within %s of each other, got %s", millivolts(ZeroMax), millivolts(vrep - vdet)));

    $display("%t %s holds %s, %s and %s, vrep %0.4f V at zero", $realtime, chosen.name(),
             millivolts(level[0]), millivolts(level[1]), millivolts(level[2]), zero_vrep);
    check((level[0] > Threshold) == held[1],
          $sformatf("high step level on the side of the threshold that result[1] gives, got %s",
                    millivolts(level[0])));
    check((level[1] > Threshold) == held[0],
          $sformatf("low step level on the side of the threshold that result[0] gives, got %s",
                    millivolts(level[1])));
    check(level[2] > -ZeroMax && level[2] < ZeroMax,
          $sformatf("zero reading within %s, got %s", millivolts(ZeroMax), millivolts(level[2])));
    check(level[0] > level[1] && level[1] > level[2],
          "high step level above the low step level, and that above the zero reading");

    #3.1 hold_sel = 2'd0;
    cycles(6);
    check(att_hi && pins_on, "att_hi and pins_on back at step 0");
    start = 1'b0;
    cycles(5);
    check_idle_controls("controls low after start falls");
    check(done && result == want,
          $sformatf("done and result %b kept after start falls", want));
  endtask

  initial begin
    #(TimeLimit);
    $display("%t stopped at the time limit", $realtime);
    $finish(0);
  end

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // reset
    #1 rst_n = 1'b0;
    #3;
    reset_checked = 1'b1;
    check(^outputs !== 1'bx, "known outputs in reset before any clock");
    #(Period * 3 + 3.3) rst_n = 1'b1;
    cycles(4);
    check(outputs == 8'b0, "all low after reset");

    // each part
    run_sequence(LOW_GAIN, 1.0);
    end_run();
    run_sequence(TYPICAL, 7.3);
    end_run();
    run_sequence(HIGH_GAIN, 13.9);
    end_run();
    run_sequence(TYPICAL, 19.1);
    end_run();

    // time to done
    check_done_time();
    end_run();

    // hold steps while start stays high
    check_hold(LOW_GAIN);
    check_hold(TYPICAL);
    check_hold(HIGH_GAIN);

    // short start pulse
    part = HIGH_GAIN;
    raise_start(5.5);
    #1000 start = 1'b0;
    check(!done, "done low during the run");
    cycles(40);
    check(done && result == 2'b11, "the run completed after a short start, result 11");
    check_idle_controls("controls low after a short start");
    cycles(100);
    check(done && result == 2'b11, "done and result 11 held after a short start");
    check_idle_controls("controls still low after a short start");
    part = TYPICAL;
    raise_start(2.0);
    cycles(4);
    check(!done && test_en && att_hi, "the next start clears done");
    end_run();
    cycles(80);
    check(done && result == 2'b10, "result 10 from the next start");
    end_run();

    // start pulses during a run are ignored
    part = TYPICAL;
    raise_start(8.0);
    cycles(20);
    start = 1'b0;
    cycles(5);
    start = 1'b1;
    cycles(60);
    check(done && result == 2'b10, "the run kept through a start pulse, result 10");
    check(test_en && pins_on && att_hi, "hold after the run");
    end_run();

    // power-down during settle high, on a part that would read 11
    part = HIGH_GAIN;
    raise_start(6.6);
    cycles(20);
    #2.7 pd = 1'b1;
    cycles(4);
    check(done && result == 2'b00, "pd in settle high aborts to 00 with done");
    check_idle_controls("controls low while pd is high");
    cycles(100);
    check(done && result == 2'b00, "aborted result 00 held");
    check_idle_controls("controls still low while pd is high");

    // a start edge under power-down is refused
    start = 1'b0;
    cycles(5);
    raise_start(3.0);
    cycles(10);
    check_idle_controls("no run from a start edge under pd");
    #1.9 pd = 1'b0;
    cycles(10);
    check_idle_controls("no run after pd falls with start high");
    check(done && result == 2'b00, "aborted result 00 kept after pd falls");
    end_run();
    run_sequence(TYPICAL, 9.9);
    end_run();

    // a start edge under power-down after a pass gives 00, never the last result
    run_sequence(TYPICAL, 4.1);
    end_run();
    check(done && result == 2'b10, "pass 10 read before pd");
    #3.3 pd = 1'b1;
    cycles(6);
    raise_start(1.7);
    cycles(6);
    check(done && result == 2'b00, "a start under pd ends with 00 and done");
    check_idle_controls("no run from a start under pd after a pass");
    end_run();
    #2.1 pd = 1'b0;
    cycles(5);

    // power-down during settle low, after the high step has read 1
    part = HIGH_GAIN;
    raise_start(11.0);
    cycles(55);
    check(result == 2'b10, "high step read 1 before pd");
    #4.4 pd = 1'b1;
    cycles(4);
    check(done && result == 2'b00, "pd in settle low aborts to 00 with done");
    check_idle_controls("controls low after pd in settle low");
    #1.0 pd = 1'b0;
    cycles(5);
    check_idle_controls("no hold after an aborted run");
    end_run();

    // power-down in hold
    run_sequence(HIGH_GAIN, 2.2);
    check(test_en && pins_on && att_hi, "hold before pd");
    #5.0 pd = 1'b1;
    cycles(4);
    check_idle_controls("pd leaves the hold state");
    check(done && result == 2'b11, "completed result 11 kept under pd");
    #5.0 pd = 1'b0;
    end_run();

    // asynchronous reset mid-run
    part = TYPICAL;
    raise_start(3.0);
    cycles(30);
    #7.7 rst_n = 1'b0;
    #0.01;
    check(outputs == 8'b0, "reset clears the outputs at once");
    cycles(3);
    #2.0 rst_n = 1'b1;
    cycles(5);
    check(outputs == 8'b0, "idle after reset with start high");
    end_run();
    run_sequence(TYPICAL, 15.0);
    end_run();

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
