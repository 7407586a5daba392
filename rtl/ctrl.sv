// Channel, edge-rate and sleep controller for the Mazret input path.
module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] sel,
    input  logic       test_en,
    input  logic [1:0] edge_rate,
    input  logic       tp,
    input  logic       sleep,
    input  logic       leadoff_en,
    output logic [8:0] en,
    output logic [2:0] drive,
    output logic       tp_gated,
    output logic       pd,
    output logic       park,
    output logic       lo_en
);

  localparam logic [3:0] NONE = 4'd15;  // outside the nine channels
  localparam logic [3:0] TEST = 4'd8;
  localparam int WAKE = 32;  // clocks after the synchronised release, buffer start-up at slow

  // PIN CLOCK
  // While the sleep pin is high no flop needs a clock: the sleep synchroniser is held set
  // and the flag held asleep. The synchronisers, the flag and the wake count therefore run
  // on a clock that the sleep pin stops, so a clock left running in sleep toggles the gate
  // cell alone. The pin is asynchronous, so the edge next to its release may be short. That
  // edge can only move the end of the synchroniser by one clock.
  logic pin_clk;

  sky130_fd_sc_hd__dlclkp_1 pin_gate (
      .CLK (clk),
      .GATE(~sleep),
      .GCLK(pin_clk)
  );

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge pin_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // SLEEP SYNCHRONISER
  // sleep sets both stages at once, so the asleep flag never waits for a clock.
  logic [1:0] sleep_pipe;

  always_ff @(posedge pin_clk or posedge sleep)
    if (sleep) sleep_pipe <= 2'b11;
    else       sleep_pipe <= {sleep_pipe[0], 1'b0};

  // ASLEEP FLAG AND WAKE COUNT
  // The flag is kept as its complement, awake, so that it drives the reset pins of the
  // gated flops directly.
  logic                    release_n;  // low while sleep or reset holds the flag
  logic                    awake;
  logic [$clog2(WAKE)-1:0] wake_count;

  assign release_n = reset_n & ~sleep_pipe[1];

  always_ff @(posedge pin_clk or negedge release_n)
    if (!release_n) begin
      awake      <= 1'b0;
      wake_count <= '0;
    end else if (!awake) begin
      wake_count <= wake_count + 1'b1;
      if (wake_count == WAKE - 1) awake <= 1'b1;
    end

  // CLOCK GATE
  // Every flop below runs on the gated clock and is held in reset while asleep, so the
  // wake count toggles no more than its own flops.
  logic gated_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (pin_clk),
      .GATE(awake),
      .GCLK(gated_clk)
  );

  // PIN SYNCHRONISER
  logic [6:0] pins, meta, sampled, previous;
  logic [2:0] valid;  // one bit a stage, behind reset

  assign pins = {leadoff_en, edge_rate, test_en, sel};

  always_ff @(posedge gated_clk or negedge awake)
    if (!awake) begin
      meta     <= '0;
      sampled  <= '0;
      previous <= '0;
      valid    <= '0;
    end else begin
      meta     <= pins;
      sampled  <= meta;
      previous <= sampled;
      valid    <= {valid[1:0], 1'b1};
    end

  // AGREED REQUEST
  // The stages reset to 000, a selection that agrees with itself, so a request
  // counts only once two real samples of the pins have reached sampled and previous.
  logic       agreed;
  logic [3:0] wanted;
  logic [2:0] wanted_drive;

  assign agreed = valid[2] && (sampled == previous);
  assign wanted = sampled[3] ? TEST : {1'b0, sampled[2:0]};

  always_comb
    case (sampled[5:4])
      2'd0:    wanted_drive = 3'b001;
      2'd1:    wanted_drive = 3'b011;
      default: wanted_drive = 3'b111;
    endcase

  // BREAK BEFORE MAKE
  logic [3:0] applied;
  logic       closing;

  always_ff @(posedge gated_clk or negedge awake)
    if (!awake) begin
      applied <= NONE;
      closing <= 1'b0;
      en      <= '0;
      drive   <= 3'b001;
      lo_en   <= 1'b0;
    end else begin
      if (agreed) begin
        drive <= wanted_drive;
        lo_en <= sampled[6];
      end
      if (agreed && wanted != applied) begin
        applied <= wanted;
        closing <= 1'b1;
        en      <= '0;
      end else if (closing) begin
        closing <= 1'b0;
        en      <= 9'b1 << applied;
      end
    end

  // OUTPUTS
  assign tp_gated = tp & en[8] & awake;  // one gate, never retimed
  assign park     = ~awake;
  assign pd       = sleep;

endmodule
