// Self-checking testbench of the path model and its controller, pins changed at every phase of the clock.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 40.0;  // 25 MHz
  localparam real FIRST_EDGE = PERIOD / 2;
  localparam real TP_HALF = 277.777;  // 1.8 MHz, off the clock grid
  localparam real SETTLE = 2000.0;
  localparam real TOLERANCE = 0.010;  // out against its pad or pulse level, as in the scan row
  localparam real NUDGE = 0.05;  // pad move while its channel is closed
  localparam int  OPEN_EDGE = 3;  // first edge to see new pins, to the edge that opens every switch
  localparam int  HOLD = 8;  // clocks each step is watched
  localparam int  RESET_DEADLINE = 12;
  localparam int  PASSES = 16;
  localparam int  SHOWN = 40;  // failures printed in full

  // PIN CHANGE PHASES
  // Times after a rising edge, the edge itself and a picosecond either side of both edges included
  real phases[16] = '{0.0, 0.001, 0.5, 1.0, 3.0, 7.5, 12.0, 19.999, 20.0, 20.001, 26.0, 31.0,
                      35.5, 38.0, 39.5, 39.999};
  int strides[6] = '{1, 2, 4, 5, 7, 8};  // coprime with nine, so each pass visits every channel

  // DUT
  real        pad[8];
  real        vdd = 1.8;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tp = 1'b0;
  logic [2:0] sel = 3'd5;
  logic       test_en = 1'b0;
  logic [1:0] code = 2'd0;
  real        out;

  mazret_model dut (
      .pad0   (pad[0]),
      .pad1   (pad[1]),
      .pad2   (pad[2]),
      .pad3   (pad[3]),
      .pad4   (pad[4]),
      .pad5   (pad[5]),
      .pad6   (pad[6]),
      .pad7   (pad[7]),
      .vdd    (vdd),
      .tp     (tp),
      .sel0   (sel[0]),
      .sel1   (sel[1]),
      .sel2   (sel[2]),
      .test_en(test_en),
      .edge0  (code[0]),
      .edge1  (code[1]),
      .clk    (clk),
      .rst_n  (rst_n),
      .out    (out)
  );

  wire [8:0] en = dut.u_ctrl.en;
  wire [2:0] drive = dut.u_ctrl.drive;
  wire       tp_gated = dut.u_ctrl.tp_gated;

  always #(PERIOD / 2) clk = ~clk;

  bit tp_free = 1'b1;
  always #(TP_HALF) if (tp_free) tp = ~tp;

  // BOOKKEEPING
  int failures = 0;
  int checks = 0;
  bit watching = 1'b0;
  int channel_now;
  logic [2:0] pattern_now;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %t sel=%0d test_en=%b code=%0d en=%b drive=%b: %s", $realtime, sel, test_en,
               code, en, drive, what);
  endtask

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) fail(what);
  endtask

  function automatic logic [2:0] drive_for(input logic [1:0] rate);
    case (rate)
      2'd0:    return 3'b001;
      2'd1:    return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  function automatic int edge_at(input real t);  // nearest rising edge
    return $rtoi($floor((t - FIRST_EDGE) / PERIOD + 0.5));
  endfunction

  function automatic bit on_edge(input real t);
    real distance;
    distance = t - (FIRST_EDGE + edge_at(t) * PERIOD);
    return distance < 0.0005 && distance > -0.0005;
  endfunction

  function automatic int edge_after(input real t);
    return on_edge(t) ? edge_at(t) + 1 : $rtoi($ceil((t - FIRST_EDGE) / PERIOD));
  endfunction

  // EVENT LOGS
  real        en_time[$];
  logic [8:0] en_value[$];
  real        drive_time[$];
  logic [2:0] drive_value[$];

  always @(en) begin
    en_time.push_back($realtime);
    en_value.push_back(en);
  end

  always @(drive) begin
    drive_time.push_back($realtime);
    drive_value.push_back(drive);
  end

  task automatic clear_logs;
    en_time.delete();
    en_value.delete();
    drive_time.delete();
    drive_value.delete();
  endtask

  // CONTINUOUS CHECKS
  always @(en, drive, tp_gated)
    if (watching) begin
      check(^{en, drive, tp_gated} !== 1'bx, "unknown controller output");
      check($countones(en) <= 1, "two enables on together");
    end

  // tp must pass the one gate at once while channel 8 is closed and never otherwise.
  always @(tp, en[8], tp_gated)
    if (watching) begin
      #0.001;
      check(tp_gated === (tp & en[8]), $sformatf("tp_gated=%b with tp=%b", tp_gated, tp));
    end

  // ONE PIN CHANGE
  task automatic step(input logic [2:0] new_sel, input logic new_test, input logic [1:0] new_code,
                      input real phase);
    int         channel;
    logic [2:0] pattern;
    real        start;
    int         early;
    int         late;
    int         opened;

    channel = new_test ? 8 : new_sel;
    pattern = drive_for(new_code);

    @(posedge clk);
    if (phase > 0) #(phase);
    start = $realtime;
    late  = edge_after(start);
    early = on_edge(start) ? edge_at(start) : late;  // a change on the edge may miss it
    clear_logs();
    sel = new_sel;
    test_en = new_test;
    code = new_code;
    repeat (HOLD) @(posedge clk);
    #1;

    if (channel != channel_now) begin
      check(en_time.size() == 2, $sformatf("%0d enable changes for channel %0d to %0d, not open then close",
                                           en_time.size(), channel_now, channel));
      if (en_time.size() == 2) begin
        opened = edge_at(en_time[0]);
        check(en_value[0] === '0, $sformatf("make before break, en went to %b", en_value[0]));
        check(on_edge(en_time[0]) && opened >= early + OPEN_EDGE && opened <= late + OPEN_EDGE,
              $sformatf("all open at %t, not two agreeing samples after the change at %t",
                        en_time[0], start));
        check(on_edge(en_time[1]) && edge_at(en_time[1]) == opened + 1,
              $sformatf("channel %0d closed at %t, not one clock after all opened at %t", channel,
                        en_time[1], en_time[0]));
      end
    end else
      check(en_time.size() == 0, $sformatf("%0d enable changes with channel %0d kept", en_time.size(),
                                           channel));

    if (pattern != pattern_now) begin
      check(drive_time.size() == 1, $sformatf("%0d drive changes for code %0d", drive_time.size(),
                                              new_code));
      if (drive_time.size() == 1)
        check(on_edge(drive_time[0]) && edge_at(drive_time[0]) >= early + OPEN_EDGE
              && edge_at(drive_time[0]) <= late + OPEN_EDGE,
              $sformatf("drive changed at %t, not two agreeing samples after %t", drive_time[0], start));
    end else
      check(drive_time.size() == 0, $sformatf("%0d drive changes with code kept", drive_time.size()));

    check(en === 9'b1 << channel, $sformatf("channel %0d not closed", channel));
    check(drive === pattern, $sformatf("drive not %b for code %0d", pattern, new_code));
    channel_now = channel;
    pattern_now = pattern;
  endtask

  // GLITCH SHORTER THAN A CLOCK
  // It reaches at most one sample, so it must never be applied.
  task automatic glitch(input logic [2:0] bad_sel, input logic bad_test, input logic [1:0] bad_code,
                        input real phase, input real width);
    logic [2:0] keep_sel;
    logic       keep_test;
    logic [1:0] keep_code;

    keep_sel = sel;
    keep_test = test_en;
    keep_code = code;
    @(posedge clk);
    if (phase > 0) #(phase);
    clear_logs();
    sel = bad_sel;
    test_en = bad_test;
    code = bad_code;
    #(width);
    sel = keep_sel;
    test_en = keep_test;
    code = keep_code;
    repeat (HOLD) @(posedge clk);
    #1;
    check(en_time.size() == 0 && drive_time.size() == 0,
          $sformatf("a %0.1f ns glitch at phase %0.3f ns was applied", width, phase));
  endtask

  // RESET WITH THE PINS HELD
  task automatic reset_case(input real down, input real up);
    int closes;

    @(posedge clk);
    if (down > 0) #(down);
    rst_n = 1'b0;
    #0.001;
    watching = 1'b1;
    check(en === '0 && drive === 3'b001 && tp_gated === 1'b0,
          $sformatf("reset left en=%b drive=%b tp_gated=%b", en, drive, tp_gated));
    repeat (3) @(posedge clk);
    if (up > 0) #(up);
    clear_logs();
    rst_n = 1'b1;
    repeat (RESET_DEADLINE) @(posedge clk);
    #1;
    closes = 0;
    foreach (en_value[i]) if (en_value[i] !== '0) closes++;
    check(closes == 1 && en === 9'b1 << channel_now,
          $sformatf("after reset %0d closes and en=%b, not channel %0d alone", closes, en, channel_now));
    check(drive === pattern_now, $sformatf("drive after reset not %b", pattern_now));
  endtask

  // SETTLED OUTPUT
  real worst_error = 0.0;

  task automatic check_out(input real expected, input string what);
    if (out - expected > worst_error) worst_error = out - expected;
    if (expected - out > worst_error) worst_error = expected - out;
    check(out <= expected + TOLERANCE && out >= expected - TOLERANCE,
          $sformatf("out %0.4f V, %s at %0.4f V", out, what, expected));
  endtask

  task automatic check_path(input int channel);
    real nudge;

    #(SETTLE);
    if (channel == 8) begin
      tp_free = 1'b0;
      tp = 1'b1;
      #(SETTLE);
      check_out(0.55 * vdd / 1.8, "pulse high level");
      tp = 1'b0;
      #(SETTLE);
      check_out(0.25 * vdd / 1.8, "pulse low level");
      tp_free = 1'b1;
    end else begin
      check_out(pad[channel], $sformatf("pad %0d", channel));
      nudge = pad[channel] > 0.4 ? -NUDGE : NUDGE;
      pad[channel] += nudge;
      #(SETTLE);
      check_out(pad[channel], $sformatf("pad %0d moved", channel));
      pad[channel] -= nudge;
    end
  endtask

  // WALK
  initial begin
    int channel;
    int index;

    $timeformat(-9, 3, " ns", 0);
    foreach (pad[k]) pad[k] = 0.2 + k * 0.4 / 7.0;

    // first reset, pins at 101 as in DR-12
    channel_now = 5;
    pattern_now = 3'b001;
    reset_case(13.0, 7.0);

    // every channel at every code, each pass at other phases and in another order
    index = 0;
    for (int pass = 0; pass < PASSES; pass++) begin
      for (int rate = 0; rate < 4; rate++) begin
        for (int k = 0; k < 9; k++) begin
          channel = (k * strides[pass % 6] + pass) % 9;
          if (channel == 8) begin
            step(3'((k + rate + pass) % 8), 1'b1, 2'(rate), phases[index % 16]);
            index++;
            if (pass == 0) check_path(8);
            step(3'((k + rate + pass + 3) % 8), 1'b1, 2'(rate), phases[index % 16]);
          end else begin
            step(3'(channel), 1'b0, 2'(rate), phases[index % 16]);
            if (pass == 0) check_path(channel);
          end
          index++;
        end
        glitch(3'(channel_now + 1), 1'b0, 2'(rate + 1), phases[(index + 5) % 16], 25.0);
        glitch(sel, ~test_en, 2'(rate + 2), phases[(index + 11) % 16], 39.0);
      end
    end

    // reset while every selection and test mode is held, at each edge code
    for (int rate = 0; rate < 4; rate++)
      for (int target = 0; target < 9; target++) begin
        step(3'(target == 8 ? rate : target), target == 8, 2'(rate), phases[index % 16]);
        reset_case(phases[(index + 3) % 16], phases[(index + 7) % 16]);
        index++;
      end

    watching = 1'b0;
    $display("worst settled error at out %0.3f mV", worst_error * 1e3);
    $display("checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL time-out");
    $finish;
  end

endmodule
