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
  localparam int  WAKE_EDGES = 34;  // release to park low: two synchroniser flops, then the wake count
  localparam int  CLOSE_EDGES = 5;  // park low to the first channel: two samples, compare, all open, close
  localparam real PARK_HOLD = 800.0;  // sleep long enough for out to reach vss, eight park time constants
  localparam real PARKED = 0.005;  // out at most this far above vss once parked
  localparam real LEADOFF_OHM = 3.0e6;  // electrode impedance in the lead-off checks
  localparam int  PASSES = 16;
  localparam int  SHOWN = 40;  // failures printed in full

  // PIN CHANGE PHASES
  // Times after a rising edge, the edge itself and a picosecond either side of both edges included
  real phases[16] = '{0.0, 0.001, 0.5, 1.0, 3.0, 7.5, 12.0, 19.999, 20.0, 20.001, 26.0, 31.0,
                      35.5, 38.0, 39.5, 39.999};
  int strides[6] = '{1, 2, 4, 5, 7, 8};  // coprime with nine, so each pass visits every channel
  real widths[4] = '{1.0, 5.0, 19.999, 39.5};  // sleep pulses shorter than a clock

  // DUT
  real        pad[8];
  real        vdd = 1.8;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tp = 1'b0;
  logic [2:0] sel = 3'd5;
  logic       test_en = 1'b0;
  logic [1:0] code = 2'd0;
  logic       sleep = 1'b0;
  logic       leadoff_en = 1'b0;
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
      .sleep  (sleep),
      .leadoff_en(leadoff_en),
      .clk    (clk),
      .rst_n  (rst_n),
      .out    (out)
  );

  wire [8:0] en = dut.u_ctrl.en;
  wire [2:0] drive = dut.u_ctrl.drive;
  wire       tp_gated = dut.u_ctrl.tp_gated;
  wire       pd = dut.u_ctrl.pd;
  wire       park = dut.u_ctrl.park;
  wire       lo_en = dut.u_ctrl.lo_en;

`ifdef GATES
  // KIT-GATE VIEW
  // The synthesised netlist, renamed ctrl_gates, runs beside the RTL in the model on the
  // same pins. Its ports are split bit by bit.
  wire [8:0] gate_en;
  wire [2:0] gate_drive;
  wire       gate_tp_gated;
  wire       gate_pd;
  wire       gate_park;
  wire       gate_lo_en;

  ctrl_gates gates (
      .clk          (clk),
      .rst_n        (rst_n),
      .\sel[0]       (sel[0]),
      .\sel[1]       (sel[1]),
      .\sel[2]       (sel[2]),
      .test_en      (test_en),
      .\edge_rate[0] (code[0]),
      .\edge_rate[1] (code[1]),
      .tp           (tp),
      .sleep        (sleep),
      .leadoff_en   (leadoff_en),
      .\en[0]        (gate_en[0]),
      .\en[1]        (gate_en[1]),
      .\en[2]        (gate_en[2]),
      .\en[3]        (gate_en[3]),
      .\en[4]        (gate_en[4]),
      .\en[5]        (gate_en[5]),
      .\en[6]        (gate_en[6]),
      .\en[7]        (gate_en[7]),
      .\en[8]        (gate_en[8]),
      .\drive[0]     (gate_drive[0]),
      .\drive[1]     (gate_drive[1]),
      .\drive[2]     (gate_drive[2]),
      .tp_gated     (gate_tp_gated),
      .pd           (gate_pd),
      .park         (gate_park),
      .lo_en        (gate_lo_en)
  );
`endif

  // The clock can be held at either level. It follows a free-running grid, so its rising
  // edges stay on the grid after a hold of any length.
  bit   clock_on = 1'b1;
  logic grid = 1'b0;
  always #(PERIOD / 2) grid = ~grid;
  always @(grid) if (clock_on) clk = grid;

  int edges = 0;  // rising edges so far
  always @(posedge clk) edges++;

  bit tp_free = 1'b1;
  always #(TP_HALF) if (tp_free) tp = ~tp;

  // PIN TIMING
  // A pin that moves on a rising edge may be sampled before the edge by one view and after
  // it by the other. Against the gate netlist every pin but tp therefore moves at least
  // GUARD from a rising edge, and never exactly at mid-cycle, where the views are compared.
  // tp reaches tp_gated alone, through one gate, and keeps its own free-running edges.
  function automatic real since_edge(input real t);  // time since the last rising edge
    return t - FIRST_EDGE - PERIOD * $floor((t - FIRST_EDGE) / PERIOD);
  endfunction

`ifdef GATES
  localparam real GUARD = PERIOD / 4;

  function automatic bit pin_slot(input real t);
    real since;
    since = since_edge(t);
    return since > GUARD - 0.0005 && since < PERIOD - GUARD + 0.0005
           && (since < PERIOD / 2 - 0.0005 || since > PERIOD / 2 + 0.0005);
  endfunction

  function automatic real mid_phase(input real phase);
    if (phase < GUARD) return GUARD;
    if (phase > PERIOD - GUARD) return PERIOD - GUARD;
    if (phase > PERIOD / 2 - 0.0005 && phase < PERIOD / 2 + 0.0005) return phase + 0.001;
    return phase;
  endfunction

  task automatic align;
    real since;
    since = since_edge($realtime);
    if (!pin_slot($realtime))
      #(since < PERIOD / 2 ? mid_phase(since) - since : PERIOD - since + GUARD);
  endtask
`else
  task automatic align;
  endtask
`endif

  // BOOKKEEPING
  int failures = 0;
  int checks = 0;
  bit watching = 1'b0;
  int channel_now;
  logic [2:0] pattern_now;
  logic leadoff_now = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %t sel=%0d test_en=%b code=%0d leadoff_en=%b sleep=%b en=%b drive=%b park=%b: %s",
               $realtime, sel, test_en, code, leadoff_en, sleep, en, drive, park, what);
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
  int         en_edge[$];
  logic [8:0] en_value[$];
  real        drive_time[$];
  logic [2:0] drive_value[$];
  real        lo_time[$];
  int         park_fall = -1;  // edge count at the last fall of park

  always @(en) begin
    en_time.push_back($realtime);
    en_edge.push_back(edges);
    en_value.push_back(en);
  end

  always @(drive) begin
    drive_time.push_back($realtime);
    drive_value.push_back(drive);
  end

  always @(lo_en) lo_time.push_back($realtime);

  always @(negedge park) park_fall = edges;

  task automatic clear_logs;
    en_time.delete();
    en_edge.delete();
    en_value.delete();
    drive_time.delete();
    drive_value.delete();
    lo_time.delete();
  endtask

  // CONTINUOUS CHECKS
  always @(en, drive, tp_gated, pd, park, lo_en)
    if (watching) begin
      check(^{en, drive, tp_gated, pd, park, lo_en} !== 1'bx, "unknown controller output");
      check($countones(en) <= 1, "two enables on together");
    end

  // Nothing reaches the path while park is high, and sleep reaches pd and park at once.
  // The two checks wait on their own signals, because a pin may move a picosecond after
  // an output.
  always @(park, en, lo_en, tp_gated)
    if (watching) begin
      #0.001;
      if (park === 1'b1)
        check(en === '0 && lo_en === 1'b0 && tp_gated === 1'b0,
              $sformatf("en=%b lo_en=%b tp_gated=%b while parked", en, lo_en, tp_gated));
    end

  always @(sleep, park, pd)
    if (watching) begin
      #0.001;
      check(pd === sleep, $sformatf("pd=%b with sleep=%b", pd, sleep));
      if (sleep === 1'b1) check(park === 1'b1, "park low while sleep is high");
    end

  // tp must pass the one gate at once while channel 8 is closed and never otherwise.
  always @(tp, en[8], tp_gated)
    if (watching) begin
      #0.001;
      check(tp_gated === (tp & en[8]), $sformatf("tp_gated=%b with tp=%b", tp_gated, tp));
    end

`ifdef GATES
  // VIEWS COMPARED
  // en, drive and lo_en are compared at each mid-cycle of the free-running grid, so the
  // stopped clock is covered too. pd, park and tp_gated follow pins without a clock, so they
  // are compared WINDOW after every change of either view.
  localparam real WINDOW = 0.001;

  int gate_comparisons = 0;
  int gate_mismatches = 0;
  int gate_races = 0;  // pin moves outside their slot, which void the comparison

  task automatic compare(input bit same, input string what);
    gate_comparisons++;
    if (!same) begin
      gate_mismatches++;
      if (gate_mismatches <= SHOWN) $display("FAIL %t gates against RTL: %s", $realtime, what);
    end
  endtask

  always @(negedge grid)
    if (watching)
      compare(gate_en === en && gate_drive === drive && gate_lo_en === lo_en,
              $sformatf("en=%b drive=%b lo_en=%b, RTL en=%b drive=%b lo_en=%b", gate_en,
                        gate_drive, gate_lo_en, en, drive, lo_en));

  always @(gate_pd, gate_park, gate_tp_gated, pd, park, tp_gated)
    if (watching)
      fork
        begin
          #(WINDOW);
          compare(gate_pd === pd && gate_park === park && gate_tp_gated === tp_gated,
                  $sformatf("pd=%b park=%b tp_gated=%b, RTL pd=%b park=%b tp_gated=%b", gate_pd,
                            gate_park, gate_tp_gated, pd, park, tp_gated));
        end
      join_none

  always @(sel, test_en, code, sleep, leadoff_en, rst_n)
    if ($realtime > 0 && !pin_slot($realtime)) begin
      gate_races++;
      $display("FAIL %t a pin moved %0.3f ns after a rising edge", $realtime, since_edge($realtime));
    end
`endif

  // ONE PIN CHANGE
  task automatic step(input logic [2:0] new_sel, input logic new_test, input logic [1:0] new_code,
                      input logic new_leadoff, input real phase);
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
    align();
    start = $realtime;
    late  = edge_after(start);
    early = on_edge(start) ? edge_at(start) : late;  // a change on the edge may miss it
    clear_logs();
    sel = new_sel;
    test_en = new_test;
    code = new_code;
    leadoff_en = new_leadoff;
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

    if (new_leadoff != leadoff_now) begin
      check(lo_time.size() == 1, $sformatf("%0d lo_en changes for leadoff_en %b", lo_time.size(),
                                           new_leadoff));
      if (lo_time.size() == 1)
        check(on_edge(lo_time[0]) && edge_at(lo_time[0]) >= early + OPEN_EDGE
              && edge_at(lo_time[0]) <= late + OPEN_EDGE,
              $sformatf("lo_en changed at %t, not two agreeing samples after %t", lo_time[0], start));
    end else
      check(lo_time.size() == 0, $sformatf("%0d lo_en changes with leadoff_en kept", lo_time.size()));

    check(en === 9'b1 << channel, $sformatf("channel %0d not closed", channel));
    check(drive === pattern, $sformatf("drive not %b for code %0d", pattern, new_code));
    check(lo_en === new_leadoff, $sformatf("lo_en not %b", new_leadoff));
    channel_now = channel;
    pattern_now = pattern;
    leadoff_now = new_leadoff;
  endtask

  // GLITCH SHORTER THAN A CLOCK
  // It reaches at most one sample, so it must never be applied.
  task automatic glitch(input logic [2:0] bad_sel, input logic bad_test, input logic [1:0] bad_code,
                        input logic bad_leadoff, input real phase, input real width);
    logic [2:0] keep_sel;
    logic       keep_test;
    logic [1:0] keep_code;
    logic       keep_leadoff;

    keep_sel = sel;
    keep_test = test_en;
    keep_code = code;
    keep_leadoff = leadoff_en;
    @(posedge clk);
    if (phase > 0) #(phase);
    align();
    clear_logs();
    sel = bad_sel;
    test_en = bad_test;
    code = bad_code;
    leadoff_en = bad_leadoff;
    #(width);
    align();
    sel = keep_sel;
    test_en = keep_test;
    code = keep_code;
    leadoff_en = keep_leadoff;
    repeat (HOLD) @(posedge clk);
    #1;
    check(en_time.size() == 0 && drive_time.size() == 0 && lo_time.size() == 0,
          $sformatf("a %0.1f ns glitch at phase %0.3f ns was applied", width, phase));
  endtask

  // WAKE
  // The release is read a picosecond late, so an edge at the same time is always counted.
  // Only a release on an edge may be seen by that edge.
  task automatic note_release(output int released, output bit on_an_edge);
    #0.001;
    released = edges;
    on_an_edge = clock_on && on_edge($realtime - 0.001);
  endtask

  // From the release of sleep or reset, park falls WAKE_EDGES rising edges later, and the
  // selected channel alone closes CLOSE_EDGES after that. The clock must be running.
  task automatic expect_wake(input int released, input bit on_an_edge, input string what);
    int due;

    due = released + WAKE_EDGES;
    while (edges < due + CLOSE_EDGES + 3) @(posedge clk);  // three spare edges show a late close
    #1;
    check(park === 1'b0 && (park_fall == due || (on_an_edge && park_fall == due - 1)),
          $sformatf("%s: park=%b, fell %0d edges after the release, not %0d", what, park,
                    park_fall - released, WAKE_EDGES));
    check(en_edge.size() == 1 && en_value[0] === 9'b1 << channel_now
          && en_edge[0] == park_fall + CLOSE_EDGES,
          $sformatf("%s: %0d enable changes after the release, en=%b, not channel %0d alone %0d edges after park",
                    what, en_edge.size(), en, channel_now, CLOSE_EDGES));
    check(drive === pattern_now && lo_en === leadoff_now,
          $sformatf("%s: drive=%b lo_en=%b after the wake, not %b and %b", what, drive, lo_en,
                    pattern_now, leadoff_now));
  endtask

  // RESET WITH THE PINS HELD
  task automatic reset_case(input real down, input real up);
    int released;
    bit on_an_edge;

    @(posedge clk);
    if (down > 0) #(down);
    align();
    rst_n = 1'b0;
    #0.001;
    watching = 1'b1;
    check(en === '0 && drive === 3'b001 && tp_gated === 1'b0 && park === 1'b1 && lo_en === 1'b0,
          $sformatf("reset left en=%b drive=%b tp_gated=%b park=%b lo_en=%b", en, drive, tp_gated, park,
                    lo_en));
    repeat (3) @(posedge clk);
    if (up > 0) #(up);
    align();
    clear_logs();
    rst_n = 1'b1;
    note_release(released, on_an_edge);
    expect_wake(released, on_an_edge, "reset");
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

  // SLEEP
  // sleep rises 'enter' after a rising edge and falls 'width' later. The clock can be held
  // from the entry, through the release, or both, and runs again for the wake count.
  task automatic sleep_case(input real enter, input real width, input bit stop_at_entry,
                            input bit stop_at_release);
    int released;
    bit on_an_edge;

    @(posedge clk);
    if (enter > 0) #(enter);
    align();
    if (stop_at_entry) clock_on = 1'b0;
    sleep = 1'b1;
    #0.001;
    check(en === '0 && park === 1'b1 && pd === 1'b1 && tp_gated === 1'b0 && lo_en === 1'b0,
          $sformatf("sleep left en=%b park=%b pd=%b tp_gated=%b lo_en=%b", en, park, pd, tp_gated,
                    lo_en));

    // The clock changes state halfway, off its grid.
    if (stop_at_entry != stop_at_release) begin
      #(width / 2 + 7.3);
      clock_on = stop_at_release ? 1'b0 : 1'b1;
      #(width / 2 - 7.301);
    end else #(width - 0.001);
    if (width >= PARK_HOLD)
      check(out <= PARKED && out >= -PARKED, $sformatf("out %0.4f V while asleep", out));

    align();
    clear_logs();
    sleep = 1'b0;
    note_release(released, on_an_edge);
    if (stop_at_release) begin
      #(PARK_HOLD);
      check(park === 1'b1 && en_time.size() == 0, "woke with the clock held");
      clock_on = 1'b1;
    end
    expect_wake(released, on_an_edge, $sformatf("sleep at %0.3f ns for %0.3f ns", enter, width));
  endtask

  // A sleep in the clock that has every switch open must still end with the new channel alone.
  task automatic sleep_in_break(input logic [2:0] new_sel, input real phase, input real width);
    int released;
    bit on_an_edge;

    @(posedge clk);
    #3;
    align();
    clear_logs();
    sel = new_sel;
    test_en = 1'b0;
    for (int k = 0; k < HOLD && en !== '0; k++) begin
      @(posedge clk);
      #0.001;
    end
    check(en === '0, $sformatf("no all-open clock on the way to channel %0d", new_sel));
    if (phase > 0.001) #(phase - 0.001);
    align();
    sleep = 1'b1;
    #(width);
    align();
    clear_logs();
    sleep = 1'b0;
    note_release(released, on_an_edge);
    channel_now = new_sel;
    expect_wake(released, on_an_edge, $sformatf("sleep %0.3f ns into the all-open clock", phase));
  endtask

  // Reset inside sleep. First order: reset released while asleep, then sleep. Second: sleep
  // released, then reset in the middle of the wake count.
  task automatic reset_in_sleep(input real phase, input bit reset_last);
    int released;
    bit on_an_edge;

    @(posedge clk);
    if (phase > 0) #(phase);
    align();
    sleep = 1'b1;
    #(PERIOD * 2.5);
    align();
    rst_n = 1'b0;
    #(PERIOD * 2.5);
    align();
    if (!reset_last) begin
      rst_n = 1'b1;
      #(PERIOD * 5.5);
      align();
      clear_logs();
      sleep = 1'b0;
    end else begin
      sleep = 1'b0;
      #(PERIOD * 5.5);
      check(park === 1'b1, "park fell with reset held");
      align();
      rst_n = 1'b1;
      #(PERIOD * 12.5);
      align();
      rst_n = 1'b0;
      #(PERIOD * 1.5);
      check(park === 1'b1 && en === '0, "reset in the wake count did not hold park");
      align();
      clear_logs();
      rst_n = 1'b1;
    end
    note_release(released, on_an_edge);
    expect_wake(released, on_an_edge, reset_last ? "reset in the wake count" : "reset in sleep");
  endtask

  // Test mode chosen while asleep: tp must not pass until the wake count and the close.
  task automatic test_in_sleep(input real phase, input logic [1:0] rate);
    int released;
    bit on_an_edge;

    @(posedge clk);
    if (phase > 0) #(phase);
    align();
    sleep = 1'b1;
    #(PERIOD * 2.5);
    align();
    test_en = 1'b1;
    code = rate;
    #(3 * TP_HALF);
    align();
    clear_logs();
    sleep = 1'b0;
    note_release(released, on_an_edge);
    channel_now = 8;
    pattern_now = drive_for(rate);
    expect_wake(released, on_an_edge, "test mode chosen asleep");
  endtask

  // LEAD-OFF THROUGH THE PATH
  // An electrode of LEADOFF_OHM on the closed pad moves out by leadoff_a times it, and an
  // open electrode drives out above the span.
  task automatic check_leadoff(input int channel, input real phase);
    real keep_ohm;
    real shift;

    keep_ohm = dut.source_ohm[channel];
    dut.source_ohm[channel] = LEADOFF_OHM;
    shift = dut.leadoff_a * LEADOFF_OHM;
    step(3'(channel), 1'b0, code, 1'b1, phase);
    #(SETTLE);
    check_out(pad[channel] + shift, $sformatf("pad %0d with lead-off current", channel));
    dut.source_ohm[channel] = 1.0e12;
    #(SETTLE);
    check(out > 0.65, $sformatf("out %0.4f V, open electrode on pad %0d", out, channel));
    dut.source_ohm[channel] = LEADOFF_OHM;
    step(3'(channel), 1'b0, code, 1'b0, phase);
    #(SETTLE);
    check_out(pad[channel], $sformatf("pad %0d with lead-off off", channel));
    dut.source_ohm[channel] = keep_ohm;
  endtask

  // WALK
  initial begin
    int channel;
    int index;
    logic leadoff;

    $timeformat(-9, 3, " ns", 0);
    foreach (pad[k]) pad[k] = 0.2 + k * 0.4 / 7.0;
`ifdef GATES
    foreach (phases[k]) phases[k] = mid_phase(phases[k]);
`endif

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
          leadoff = (k + pass) % 3 == 0;
          if (channel == 8) begin
            step(3'((k + rate + pass) % 8), 1'b1, 2'(rate), leadoff, phases[index % 16]);
            index++;
            if (pass == 0) check_path(8);
            step(3'((k + rate + pass + 3) % 8), 1'b1, 2'(rate), ~leadoff, phases[index % 16]);
          end else begin
            step(3'(channel), 1'b0, 2'(rate), leadoff, phases[index % 16]);
            if (pass == 0) check_path(channel);
          end
          index++;
        end
        glitch(3'(channel_now + 1), 1'b0, 2'(rate + 1), leadoff_en, phases[(index + 5) % 16], 25.0);
        glitch(sel, ~test_en, 2'(rate + 2), leadoff_en, phases[(index + 11) % 16], 39.0);
        glitch(sel, test_en, code, ~leadoff_en, phases[(index + 2) % 16], 39.0);
      end
    end

    // reset while every selection and test mode is held, at each edge code
    for (int rate = 0; rate < 4; rate++)
      for (int target = 0; target < 9; target++) begin
        step(3'(target == 8 ? rate : target), target == 8, 2'(rate), 1'(target % 2),
             phases[index % 16]);
        reset_case(phases[(index + 3) % 16], phases[(index + 7) % 16]);
        index++;
      end

    // lead-off current on every pad, through the model
    for (int k = 0; k < 8; k++) begin
      step(3'(k), 1'b0, 2'(k % 4), 1'b0, phases[index % 16]);
      check_leadoff(k, phases[(index + 5) % 16]);
      index++;
    end

    // sleep at every phase, held long and short, with the clock held at entry, release or both
    for (int i = 0; i < 16; i++) begin
      step(3'((3 * i + 1) % 8), i % 5 == 4, 2'(i % 4), 1'(i % 3 == 1), phases[(index + 9) % 16]);
      sleep_case(phases[i], (i % 2 == 0) ? PARK_HOLD : 3.0 * PERIOD + 7.0, i % 4 >= 2, i % 4 == 1 || i % 4 == 3);
      if (channel_now < 8) begin
        #(SETTLE);
        check_out(pad[channel_now], $sformatf("pad %0d after the wake", channel_now));
      end
      index++;
    end

    // sleep pulses shorter than a clock, some across an edge
    for (int i = 0; i < 20; i++) begin
      step(3'((5 * i + 2) % 8), 1'b0, 2'(i % 4), 1'(i % 2), phases[(index + 3) % 16]);
      sleep_case(phases[(3 * i) % 16], widths[i % 4], 1'b0, 1'b0);
      index++;
    end

    // sleep in the all-open clock of a channel change
    for (int i = 0; i < 8; i++)
      sleep_in_break(3'((channel_now + 1 + i % 7) % 8), phases[(2 * i + 1) % 16], widths[i % 4]);

    // reset inside sleep, both orders
    for (int i = 0; i < 8; i++) begin
      step(3'((7 * i + 3) % 8), 1'b0, 2'(i % 4), 1'(i % 2), phases[(index + 1) % 16]);
      reset_in_sleep(phases[(5 * i) % 16], i % 2);
      index++;
    end

    // test mode chosen while asleep, then a pad again
    for (int rate = 0; rate < 4; rate++) begin
      step(3'(rate + 2), 1'b0, 2'(rate), 1'b1, phases[(index + 4) % 16]);
      test_in_sleep(phases[(index + 6) % 16], 2'(rate));
      step(3'(rate + 2), 1'b0, 2'(rate), 1'b0, phases[(index + 8) % 16]);
      index++;
    end

    watching = 1'b0;
    $display("worst settled error at out %0.3f mV", worst_error * 1e3);
    $display("checks = %0d", checks);
    $display("bench_failures = %0d", failures);
`ifdef GATES
    $display("gate_comparisons = %0d", gate_comparisons);
    $display("gate_races = %0d", gate_races);
    $display("gate_mismatches = %0d", gate_mismatches);
`endif
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL time-out");
    $finish;
  end

endmodule
