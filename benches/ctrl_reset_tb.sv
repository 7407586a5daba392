// Reset test of the controller: every pin value held through reset, then one channel change.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 40.0;  // 25 MHz
  localparam int WAKE = 32;
  localparam int AWAKE_EDGE = 2 + WAKE;  // two reset flops, then the wake count
  localparam int FIRST_CLOSE = AWAKE_EDGE + 5;  // two pin samples, their compare, all open, close
  localparam int CHANGE_DEADLINE = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] sel = '0;
  logic       test_en = 1'b0;
  logic [1:0] edge_rate = '0;
  logic       tp = 1'b0;
  logic       sleep = 1'b0;
  logic       leadoff_en = 1'b0;
  logic [8:0] en;
  logic [2:0] drive;
  logic       tp_gated;
  logic       pd;
  logic       park;
  logic       lo_en;

  int failures = 0;
  int unknowns = 0;  // x or z on any output, counted apart for the reset row
  int cases = 0;

  ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  logic [8:0] allowed = '0;  // enables that may be asserted at this point
  logic       watching = 1'b0;
  logic [8:0] last_en = '0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %t sel=%b test_en=%b edge=%d leadoff_en=%b: %s", $time, sel, test_en, edge_rate,
             leadoff_en, what);
  endtask

  function automatic bit unknown_output();
    return (^{en, drive, tp_gated, pd, park, lo_en}) === 1'bx;
  endfunction

  always @(en)
    if (watching && (en & ~allowed) != 0)
      fail($sformatf("en=%b outside the wanted %b", en, allowed));

  always @(negedge clk)
    if (watching) begin
      if (unknown_output()) begin
        unknowns++;
        fail($sformatf("unknown output en=%b drive=%b tp_gated=%b pd=%b park=%b lo_en=%b", en, drive,
                       tp_gated, pd, park, lo_en));
      end
      if ($countones(en) > 1)
        fail($sformatf("two switches closed, en=%b", en));
      if (last_en != 0 && en != 0 && en != last_en)
        fail($sformatf("make before break, en %b to %b", last_en, en));
      if (park && (en != 0 || lo_en !== 1'b0))
        fail($sformatf("en=%b lo_en=%b while parked", en, lo_en));
      if (pd !== sleep)
        fail($sformatf("pd=%b with sleep=%b", pd, sleep));
      last_en = en;
    end

  function automatic logic [2:0] drive_for(input logic [1:0] code);
    case (code)
      2'd0:    return 3'b001;
      2'd1:    return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  // WAIT FOR ONE CHANNEL
  task automatic expect_channel(input int channel, input logic [1:0] code, input int clocks);
    int edges = 0;
    while (edges < clocks && !(en == 9'b1 << channel && drive == drive_for(code))) begin
      @(posedge clk);
      edges++;
      #1;
    end
    if (en != 9'b1 << channel)
      fail($sformatf("en=%b, not channel %0d, %0d clocks after the change", en, channel, edges));
    if (drive !== drive_for(code))
      fail($sformatf("drive=%b, not %b", drive, drive_for(code)));
  endtask

  // WAKE AFTER RESET
  // park must stay high through the wake count, and the channel must close exactly five
  // clocks after it, not one clock earlier.
  task automatic expect_wake(input int channel, input logic [1:0] code);
    for (int edges = 1; edges <= FIRST_CLOSE; edges++) begin
      @(posedge clk);
      #1;
      if (park !== (edges < AWAKE_EDGE))
        fail($sformatf("park=%b %0d clocks after reset", park, edges));
      if (edges < FIRST_CLOSE && en !== '0)
        fail($sformatf("en=%b %0d clocks after reset, before the wake count and two samples", en,
                       edges));
    end
    if (en !== 9'b1 << channel || drive !== drive_for(code) || lo_en !== leadoff_en)
      fail($sformatf("en=%b drive=%b lo_en=%b %0d clocks after reset, not channel %0d", en, drive,
                     lo_en, FIRST_CLOSE, channel));
  endtask

  // ONE RESET
  task automatic run_case(input logic [2:0] pin_sel, input logic pin_test, input logic [1:0] code,
                          input logic pin_leadoff);
    int channel;

    channel = pin_test ? 8 : pin_sel;
    cases++;

    // pins settle while reset is held, as in the chip
    rst_n = 1'b0;
    watching = 1'b0;
    sel = pin_sel;
    test_en = pin_test;
    edge_rate = code;
    leadoff_en = pin_leadoff;
    tp = 1'b0;
    repeat (3) @(posedge clk);
    #7;
    if (unknown_output()) unknowns++;
    if (en !== '0 || drive !== 3'b001 || tp_gated !== 1'b0 || park !== 1'b1 || lo_en !== 1'b0
        || pd !== 1'b0)
      fail($sformatf("in reset en=%b drive=%b tp_gated=%b park=%b lo_en=%b pd=%b", en, drive, tp_gated,
                     park, lo_en, pd));

    allowed = 9'b1 << channel;
    last_en = en;
    watching = 1'b1;

    // release between clock edges, so the synchroniser sees it late
    #6 rst_n = 1'b1;
    expect_wake(channel, code);
    repeat (4) @(posedge clk);
    #1;
    if (en != allowed)
      fail($sformatf("channel %0d did not stay closed, en=%b", channel, en));

    // test pulse through one gate
    tp = 1'b1;
    #2;
    if (tp_gated !== (channel == 8))
      fail($sformatf("tp_gated=%b with tp high", tp_gated));
    tp = 1'b0;
    #2;
    if (tp_gated !== 1'b0)
      fail("tp_gated high with tp low");

    // one channel change, break before make
    if (!pin_test) begin
      allowed = allowed | 9'b1 << ((pin_sel + 3) % 8);
      sel = (pin_sel + 3) % 8;
      expect_channel((pin_sel + 3) % 8, code, CHANGE_DEADLINE);
    end
    // The checks run on the falling edge, so watch past one more to see the last change.
    @(negedge clk);
    #1;
    watching = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #3;
    for (int code = 0; code < 4; code++)
      for (int s = 0; s < 8; s++)
        run_case(s[2:0], 1'b0, code[1:0], s[0] ^ code[0]);
    for (int s = 0; s < 8; s++)
      run_case(s[2:0], 1'b1, s[1:0], s[2]);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #400000;
    $display("FAIL time-out");
    $display("failures = -1");
    $finish;
  end

endmodule
