// Reset test of the controller: every pin value held through reset, then one channel change.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 40.0;  // 25 MHz
  localparam int FIRST_AGREED = 5;  // two reset flops, then two pin samples and their compare
  localparam int DEADLINE = FIRST_AGREED + 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] sel = '0;
  logic       test_en = 1'b0;
  logic [1:0] edge_rate = '0;
  logic       tp = 1'b0;
  logic [8:0] en;
  logic [2:0] drive;
  logic       tp_gated;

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
    $display("FAIL %t sel=%b test_en=%b edge=%d: %s", $time, sel, test_en, edge_rate, what);
  endtask

  always @(en)
    if (watching && (en & ~allowed) != 0)
      fail($sformatf("en=%b outside the wanted %b", en, allowed));

  always @(negedge clk)
    if (watching) begin
      if ((^{en, drive, tp_gated}) === 1'bx) begin
        unknowns++;
        fail($sformatf("unknown output en=%b drive=%b tp_gated=%b", en, drive, tp_gated));
      end
      if ($countones(en) > 1)
        fail($sformatf("two switches closed, en=%b", en));
      if (last_en != 0 && en != 0 && en != last_en)
        fail($sformatf("make before break, en %b to %b", last_en, en));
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
      fail($sformatf("en=%b, not channel %0d, %0d clocks after reset", en, channel, edges));
    if (drive !== drive_for(code))
      fail($sformatf("drive=%b, not %b", drive, drive_for(code)));
  endtask

  // ONE RESET
  task automatic run_case(input logic [2:0] pin_sel, input logic pin_test, input logic [1:0] code);
    int channel;

    channel = pin_test ? 8 : pin_sel;
    cases++;

    // pins settle while reset is held, as in the chip
    rst_n = 1'b0;
    watching = 1'b0;
    sel = pin_sel;
    test_en = pin_test;
    edge_rate = code;
    tp = 1'b0;
    repeat (3) @(posedge clk);
    #7;
    if ((^{en, drive, tp_gated}) === 1'bx) unknowns++;
    if (en !== '0 || drive !== 3'b001 || tp_gated !== 1'b0)
      fail($sformatf("in reset en=%b drive=%b tp_gated=%b", en, drive, tp_gated));

    allowed = 9'b1 << channel;
    last_en = en;
    watching = 1'b1;

    // release between clock edges, so the synchroniser sees it late
    #6 rst_n = 1'b1;
    expect_channel(channel, code, DEADLINE);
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
      expect_channel((pin_sel + 3) % 8, code, 8);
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
        run_case(s[2:0], 1'b0, code[1:0]);
    for (int s = 0; s < 8; s++)
      run_case(s[2:0], 1'b1, s[1:0]);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $display("failures = -1");
    $finish;
  end

endmodule
