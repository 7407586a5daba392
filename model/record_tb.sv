// Record testbench: the model's out sampled on a test pulse or a pad sine, written to a file.
`timescale 1ns / 1ps

module record_tb;

  localparam real CLOCK_NS = 40.0;  // 25 MHz controller clock
  localparam real RESET_NS = 100.0;
  localparam real PULSE_START_NS = 1000.0;  // first rising edge of tp
  localparam real PI = 3.141592653589793;

  // PINS
  real  pad[0:7];
  real  vdd = 1.8;
  real  out;
  logic tp = 1'b0;
  logic [2:0] sel = 3'b000;
  logic test_en = 1'b0;
  logic [1:0] edge_rate = 2'b00;
  logic sleep = 1'b0;
  logic leadoff_en = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  mazret_model dut (
      .pad0(pad[0]), .pad1(pad[1]), .pad2(pad[2]), .pad3(pad[3]),
      .pad4(pad[4]), .pad5(pad[5]), .pad6(pad[6]), .pad7(pad[7]),
      .vdd(vdd), .tp(tp), .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]),
      .test_en(test_en), .edge0(edge_rate[0]), .edge1(edge_rate[1]),
      .sleep(sleep), .leadoff_en(leadoff_en), .clk(clk), .rst_n(rst_n), .out(out)
  );

  // OPTIONS
  string out_path;
  string stimulus = "pulse";
  int    code = 2;
  int    samples = 16384;
  real   rate_hz = 25e6;
  real   freq_hz;
  real   amplitude_v = 0.2;
  real   start_s = 2e-6;
  real   vdd_given;
  bit    has_vdd;

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record_tb: +out=FILE is required");
    void'($value$plusargs("stimulus=%s", stimulus));
    if (stimulus != "pulse" && stimulus != "sine") $fatal(1, "record_tb: unknown stimulus %s", stimulus);
    void'($value$plusargs("code=%d", code));
    if (code < 0 || code > 3) $fatal(1, "record_tb: edge code %0d is not 0 to 3", code);
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("rate_hz=%f", rate_hz));
    freq_hz = (stimulus == "pulse") ? 1.8e6 : 10e3;
    void'($value$plusargs("freq_hz=%f", freq_hz));
    void'($value$plusargs("amplitude_v=%f", amplitude_v));
    void'($value$plusargs("start_s=%f", start_s));
    has_vdd = $value$plusargs("vdd=%f", vdd_given);
    if (samples < 1 || rate_hz <= 0 || freq_hz <= 0 || start_s < 0)
      $fatal(1, "record_tb: samples, rate_hz, freq_hz and start_s must be positive");
  end

  // SUPPLY, PADS AND CONTROL
  // The model reads its parameter file at time 0, so the supply follows it a picosecond later.
  initial begin
    for (int k = 0; k < 8; k++) pad[k] = 0.4;
    #0.001;
    vdd = has_vdd ? vdd_given : dut.vdd_ref;
    test_en = (stimulus == "pulse");
    edge_rate = code[1:0];
    #(RESET_NS);
    rst_n = 1'b1;
  end

  always #(CLOCK_NS / 2) clk = ~clk;

  // TEST PULSE, 50% DUTY
  initial begin
    real half_ns;
    int  count;
    #0.002;
    if (stimulus == "pulse") begin
      half_ns = 0.5e9 / freq_hz;
      count = 0;
      #(PULSE_START_NS - $realtime);
      forever begin
        tp = ~tp;
        count++;
        #(PULSE_START_NS + count * half_ns - $realtime);
      end
    end
  end

  // PAD SINE ON CHANNEL 0
  initial begin
    #0.002;
    if (stimulus == "sine")
      forever begin
        pad[0] = 0.4 + amplitude_v * $sin(2.0 * PI * freq_hz * $realtime * 1.0e-9);
        #(dut.step_ns);
      end
  end

  // RECORD
  initial begin
    int handle;
    #0.003;
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "record_tb: cannot write %s", out_path);
    $fdisplay(handle, "# vdd %.6g", vdd);
    $fdisplay(handle, "# rate_hz %.9g", rate_hz);
    if (stimulus == "pulse") $fdisplay(handle, "# edge_code %0d", code);
    $fdisplay(handle, "# stimulus %s", stimulus);
    $fdisplay(handle, "# samples %0d", samples);
    // Each sample is read 1 ps after its time, so that the model's frame ending there has run.
    for (int k = 0; k < samples; k++) begin
      #(1.0e9 * (start_s + k / rate_hz) + 0.001 - $realtime);
      $fdisplay(handle, "%.9f", out);
    end
    $fclose(handle);
    $finish;
  end

endmodule
