`timescale 1ns / 1ps

module ikalna_seq_tb;

  localparam realtime Period = 20.0;
  localparam realtime DoneLimit = 2000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic [1:0] hold_sel = 2'd0;
  logic cmp_q = 1'b0;

  logic test_en, att_hi, att_lo, strobe, pins_on, done;
  logic [1:0] result;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_checked = 1'b0;

  logic decision_high = 1'b0;
  logic decision_low = 1'b0;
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

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) last_rise = $realtime;

  // comparator model
  // the latch takes the decision of the step in use 2 ns after the strobe and is reset while
  // test_en is low, as the StrongARM and its reset-dominant latch do
  always @(posedge strobe) begin
    #2;
    if (test_en) cmp_q = att_hi ? decision_high : decision_low;
  end

  always @(test_en)
    if (test_en !== 1'b1) cmp_q = 1'b0;

  // output checks
  wire [7:0] outputs = {test_en, att_hi, att_lo, strobe, pins_on, result, done};

  always @(negedge clk)
    if (reset_checked && ^outputs === 1'bx) begin
      unknown_outputs++;
      $display("%t unknown output %b", $realtime, outputs);
    end

  // registered outputs move only on a clock edge, or on the asynchronous reset
  always @(outputs)
    if (rst_n === 1'b1 && reset_checked && $realtime != last_rise) begin
      failures++;
      $display("%t output moved between clock edges", $realtime);
    end

  always @(negedge clk) begin
    if (att_hi && att_lo) begin
      failures++;
      $display("%t both steps on", $realtime);
    end
    if ((strobe || att_hi || att_lo || pins_on) && !test_en) begin
      failures++;
      $display("%t control high with test_en low", $realtime);
    end
  end

  // controls stay low once pd has passed the synchroniser
  int pd_cycles = 0;

  always @(negedge clk) begin
    pd_cycles = pd ? pd_cycles + 1 : 0;
    if (pd_cycles > 3 && {test_en, att_hi, att_lo, strobe, pins_on} != 5'b0) begin
      failures++;
      $display("%t control high under pd", $realtime);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("%t failed: %s (outputs %b)", $realtime, what, outputs);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic check_idle_controls(input string what);
    check({test_en, att_hi, att_lo, strobe, pins_on} == 5'b0, what);
  endtask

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
    check(test_en && !done, "run started");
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

  // one full run, checking each phase and its length
  task automatic run_sequence(input bit high, input bit low, input realtime offset);
    int phase_length[4];
    int phase = 0;
    int previous = -1;
    bit order_ok = 1'b1;
    bit seen;
    logic [1:0] expected;

    foreach (phase_length[i]) phase_length[i] = 0;
    decision_high = high;
    decision_low = low;
    expected = {high, low};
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

    seen = done;
    done_time = $realtime;
    check(seen, "done raised");
    check(order_ok, "phase order");
    check(phase_length[0] == 40, $sformatf("settle high %0d cycles", phase_length[0]));
    check(phase_length[1] == 1, $sformatf("strobe high %0d cycles", phase_length[1]));
    check(phase_length[2] == 30, $sformatf("settle low %0d cycles", phase_length[2]));
    check(phase_length[3] == 1, $sformatf("strobe low %0d cycles", phase_length[3]));
    check(result == expected, $sformatf("result %b, expected %b", result, expected));
  endtask

  task automatic check_done_time;
    bit seen;
    decision_high = 1'b1;
    decision_low = 1'b0;
    raise_start(Period * 0.93);
    wait_start();
    wait_done(seen);
    check(seen, "done raised");
    $display("done_ns = %0.1f", done_time - start_time);
    check(done_time - start_time <= DoneLimit,
          $sformatf("done after %0.1f ns", done_time - start_time));
  endtask

  task automatic end_run;
    start = 1'b0;
    cycles(5);
  endtask

  initial begin
    // reset
    #1 rst_n = 1'b0;
    #3;
    reset_checked = 1'b1;
    if (^outputs === 1'bx) begin
      unknown_outputs++;
      $display("outputs unknown in reset before any clock: %b", outputs);
    end
    #(Period * 3 + 3.3) rst_n = 1'b1;
    cycles(4);
    check(outputs == 8'b0, "all low after reset");

    // each comparator pattern
    run_sequence(1'b1, 1'b0, 1.0);
    end_run();
    run_sequence(1'b1, 1'b1, 7.3);
    end_run();
    run_sequence(1'b0, 1'b1, 13.9);
    end_run();
    run_sequence(1'b0, 1'b0, 19.1);
    end_run();

    // time to done
    check_done_time();
    end_run();

    // hold steps while start stays high
    run_sequence(1'b1, 1'b0, 4.0);
    for (int step = 0; step < 4; step++) begin
      #3.1 hold_sel = 2'(step);
      cycles(6);
      check(done && result == 2'b10, $sformatf("done and result held at step %0d", step));
      check(strobe == 1'b0, "no strobe in hold");
      case (step)
        0: check({test_en, pins_on, att_hi, att_lo} == 4'b1110, "hold step 0");
        1: check({test_en, pins_on, att_hi, att_lo} == 4'b1101, "hold step 1");
        2: check({test_en, pins_on, att_hi, att_lo} == 4'b1100, "hold step 2");
        3: check({test_en, pins_on, att_hi, att_lo} == 4'b0000, "hold step 3");
      endcase
    end
    #3.1 hold_sel = 2'd0;
    cycles(6);
    check(att_hi && pins_on, "hold step back to 0");
    start = 1'b0;
    cycles(5);
    check_idle_controls("controls low after start falls");
    check(done && result == 2'b10, "done and result kept after start falls");

    // short start pulse
    decision_high = 1'b1;
    decision_low = 1'b1;
    raise_start(5.5);
    #1000 start = 1'b0;
    check(!done, "done low during the run");
    cycles(40);
    check(done && result == 2'b11, "short start completes the run");
    check_idle_controls("controls low after a short start");
    cycles(100);
    check(done && result == 2'b11, "done and result held after a short start");
    check_idle_controls("controls still low after a short start");
    raise_start(2.0);
    cycles(4);
    check(!done && test_en && att_hi, "next start clears done");
    end_run();
    cycles(80);
    end_run();

    // start pulses during a run are ignored
    decision_high = 1'b1;
    decision_low = 1'b0;
    raise_start(8.0);
    cycles(20);
    start = 1'b0;
    cycles(5);
    start = 1'b1;
    cycles(60);
    check(done && result == 2'b10, "run kept through a start pulse");
    check(test_en && pins_on && att_hi, "hold after the run");
    end_run();

    // power-down during settle high
    decision_high = 1'b1;
    decision_low = 1'b1;
    raise_start(6.6);
    cycles(20);
    #2.7 pd = 1'b1;
    cycles(4);
    check(done && result == 2'b00, "pd in settle high aborts to 00 with done");
    check_idle_controls("controls low while pd is high");
    cycles(100);
    check(done && result == 2'b00, "aborted result held");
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
    check(done && result == 2'b00, "aborted result kept after pd falls");
    end_run();
    run_sequence(1'b1, 1'b0, 9.9);
    end_run();

    // a start edge under power-down after a pass gives 00, never the last result
    run_sequence(1'b1, 1'b0, 4.1);
    end_run();
    check(done && result == 2'b10, "pass read before pd");
    #3.3 pd = 1'b1;
    cycles(6);
    raise_start(1.7);
    cycles(6);
    check(done && result == 2'b00, "start under pd ends with 00 and done");
    check_idle_controls("no run from a start under pd after a pass");
    end_run();
    #2.1 pd = 1'b0;
    cycles(5);

    // power-down during settle low, after the high step has read 1
    decision_high = 1'b1;
    decision_low = 1'b1;
    raise_start(11.0);
    cycles(55);
    check(result == 2'b10, "high step read before pd");
    #4.4 pd = 1'b1;
    cycles(4);
    check(done && result == 2'b00, "pd in settle low aborts to 00 with done");
    check_idle_controls("controls low after pd in settle low");
    #1.0 pd = 1'b0;
    cycles(5);
    check_idle_controls("no hold after an aborted run");
    end_run();

    // power-down in hold
    run_sequence(1'b0, 1'b1, 2.2);
    check(test_en && pins_on && att_hi, "hold before pd");
    #5.0 pd = 1'b1;
    cycles(4);
    check_idle_controls("pd leaves the hold state");
    check(done && result == 2'b01, "completed result kept under pd");
    #5.0 pd = 1'b0;
    end_run();

    // asynchronous reset mid-run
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
    run_sequence(1'b1, 1'b0, 15.0);
    end_run();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "ikalna_seq testbench failed");
    $finish;
  end

endmodule
