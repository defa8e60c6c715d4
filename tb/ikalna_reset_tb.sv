`timescale 1ns / 1ps

module ikalna_reset_tb;

  localparam realtime Period = 20.0;
  localparam realtime TimeLimit = 100000.0;
  localparam int ReportLimit = 20;

  logic clk = 1'b0;
  bit clock_on = 1'b0;
  logic rst_n;
  logic start;
  logic pd;
  logic [1:0] hold_sel;
  logic cmp_q;

  logic test_en, att_hi, att_lo, strobe, pins_on, done;
  logic [1:0] result;

  real vdd = 1.8;
  real iref;
  real freq = 2.44e9;
  real rfin = 0.0;
  real tport = 0.05623;
  real vthp = 1.1165 * 1.8 - 0.3559;
  real vthn = 1.1165 * 1.8 - 0.3559 - 0.06;
  real rfout, nf_db, idd, vdet, vrep;

  int unknown_outputs = 0;
  int reports = 0;
  bit armed = 1'b0;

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

  assign iref = pd === 1'b0 ? 100e-6 : 0.0;

  ikalna_model #(.PARAMS("typical.params")) part (
    .vdd(vdd), .iref(iref), .freq(freq), .rfin(rfin), .tport(tport),
    .rfout(rfout), .nf_db(nf_db), .idd(idd),
    .pd(pd), .test_en(test_en), .att_hi(att_hi), .att_lo(att_lo), .strobe(strobe),
    .pins_on(pins_on), .vthp(vthp), .vthn(vthn),
    .cmp_q(cmp_q), .vdet(vdet), .vrep(vrep)
  );

  always #(Period / 2) if (clock_on) clk = ~clk;

  // every output bit, the comparator's included, from the first reset on
  wire [8:0] outputs = {test_en, att_hi, att_lo, strobe, pins_on, result, done, cmp_q};

  task automatic sample(input string where);
    int unknown = 0;
    if (!armed) return;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    if (unknown == 0) return;
    unknown_outputs += unknown;
    reports++;
    if (reports <= ReportLimit)
      $display("%t %0d unknown outputs %s: %b (test_en att_hi att_lo strobe pins_on result done cmp_q)",
               $realtime, unknown, where, outputs);
  endtask

  always @(negedge clk) sample("at a falling clock edge");

  // outputs settle one step after they change
  always @(outputs) #0.001 sample("after a change");

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic run_to_done;
    @(negedge clk);
    #4.3 start = 1'b1;
    for (int i = 0; i < 150 && done !== 1'b1; i++) @(negedge clk);
  endtask

  initial begin
    #(TimeLimit);
    $display("%t stopped at the time limit", $realtime);
    $finish(0);
  end

  initial begin
    $timeformat(-9, 3, " ns", 14);

    // reset with the clock stopped and every input unknown
    #2 rst_n = 1'b0;
    #1 armed = 1'b1;
    sample("in reset with no clock and unknown inputs");

    // clock running, inputs still unknown
    #5 clock_on = 1'b1;
    cycles(5);

    // tester drives its inputs, start already high, then reset is released
    #3.7;
    start = 1'b1;
    pd = 1'b0;
    hold_sel = 2'd0;
    cycles(3);
    #6.1 rst_n = 1'b1;
    sample("at release with start high");
    cycles(10);

    // a full run into hold
    start = 1'b0;
    cycles(5);
    run_to_done();
    cycles(40);
    for (int step = 0; step < 4; step++) begin
      #2.9 hold_sel = 2'(step);
      cycles(8);
    end

    // reset pulse shorter than a clock period, in hold
    #5.3 rst_n = 1'b0;
    sample("at a reset edge in hold");
    #4.0 rst_n = 1'b1;
    cycles(10);

    // reset in settle low
    start = 1'b0;
    cycles(5);
    run_to_done();
    start = 1'b0;
    cycles(5);
    @(negedge clk);
    #4.3 start = 1'b1;
    cycles(50);
    #3.3 rst_n = 1'b0;
    sample("at a reset edge in settle low");
    cycles(3);
    #7.1 rst_n = 1'b1;
    cycles(10);

    // reset under pd, released on a rising clock edge
    start = 1'b0;
    #1.1 pd = 1'b1;
    cycles(5);
    #2.2 rst_n = 1'b0;
    cycles(2);
    @(posedge clk) rst_n = 1'b1;
    cycles(10);
    #3.0 pd = 1'b0;
    cycles(5);

    // clock stopped in reset, then a run after it restarts
    @(negedge clk);
    clock_on = 1'b0;
    #30 rst_n = 1'b0;
    sample("in reset with the clock stopped");
    #30 rst_n = 1'b1;
    #30 clock_on = 1'b1;
    cycles(5);
    run_to_done();
    start = 1'b0;
    cycles(10);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
