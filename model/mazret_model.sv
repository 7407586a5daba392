// Real-number model of the Mazret input path around its own controller.
`timescale 1ns / 1ps

module mazret_model (
    input  real  pad0,
    input  real  pad1,
    input  real  pad2,
    input  real  pad3,
    input  real  pad4,
    input  real  pad5,
    input  real  pad6,
    input  real  pad7,
    input  real  vdd,
    input  logic tp,
    input  logic sel0,
    input  logic sel1,
    input  logic sel2,
    input  logic test_en,
    input  logic edge0,
    input  logic edge1,
    input  logic sleep,
    input  logic leadoff_en,
    input  logic clk,
    input  logic rst_n,
    output real  out
);

  // CONTROLLER
  logic [8:0] en;
  logic [2:0] drive;
  logic       tp_gated;
  logic       pd;
  logic       park;
  logic       lo_en;

  ctrl u_ctrl (
      .clk       (clk),
      .rst_n     (rst_n),
      .sel       ({sel2, sel1, sel0}),
      .test_en   (test_en),
      .edge_rate ({edge1, edge0}),
      .tp        (tp),
      .sleep     (sleep),
      .leadoff_en(leadoff_en),
      .en        (en),
      .drive     (drive),
      .tp_gated  (tp_gated),
      .pd        (pd),
      .park      (park),
      .lo_en     (lo_en)
  );

  // PARAMETERS
  localparam real PI = 3.141592653589793;

  // The defaults are typical figures of the tt corner at 1.8 V and 27 C. A parameter
  // file named by +params=FILE overrides them, a later line over an earlier one.
  real vdd_ref = 1.8;  // supply at which the file was taken
  real vcm_v = 0.4;
  real offset_v[0:8];
  real a1[0:8];
  real a2[0:8];
  real a3[0:8];
  real ron_ohm[0:8];
  real bus_cap_f = 150e-15;
  real pole_hz = 11.5e6;  // loop unity-gain frequency, the follower's small-signal speed
  real unity_slope_per_v = 0.0;  // its relative change with the level against vcm_v
  real unity_curve_per_v2 = 0.0;  // the same, second order
  real pole2_hz = 1.5e9;  // output pole into 2 pF
  real slew_rise_vps = 9.9e6;  // tail current over the Miller capacitor, out rising
  real slew_fall_vps = 9.9e6;  // the same, out falling
  real mirror_hz = 20.4e6;  // mirror pole at its quiescent current
  real mirror_exponent = 0.69;  // the mirror pole goes with its current to this power
  real pair_tail_ns = 1.2;  // the tail node's lag behind the soft minimum of the gates
  real pair_tail_ratio = 0.15;  // tail node capacitance over the Miller capacitor
  real kick_ns = 17.3;  // decay of the kick from out into in8
  real kick_ratio = 0.012;  // part of a step of out that couples into in8
  real noise_white_vrthz = 45e-9;  // input-referred
  real noise_corner_hz = 500;
  real level_lo_v = 0.246;
  real level_hi_v = 0.544;
  real level_lo_code[0:2];  // level_lo_v.K, where the code moves the level (below 0 takes level_lo_v)
  real level_hi_code[0:2];  // level_hi_v.K, the same for the high level
  real edge_ns[0:2];  // full swing at the initial ramp rate, rising
  real edge_fall_ns[0:2];  // the same, falling (0 takes the rising figure)
  real tail_ns[0:2];  // time constant of the approach to the rail, rising
  real tail_fall_ns[0:2];  // the same, falling (0 takes the rising figure)
  real drive_delay_ns = 0.0;  // tp_gated to the start of the ramp
  real delay_code[0:2];  // drive_delay_ns.K, rising, where the code moves it (below 0 takes drive_delay_ns)
  real fall_delay_code[0:2];  // drive_fall_delay_ns.K, the same, falling
  real lead_code[0:2];  // drive_lead_ns.K, how far the rising ramp has run when tp_gated rises
  real fall_lead_code[0:2];  // drive_fall_lead_ns.K, the same, falling
  real step_ns = 1.0;
  real park_ns = 2.4;  // 1/e time of out parking from 0.6 V
  real leadoff_a = 10e-9;  // lead-off current into each pad's in node while lo_en is high
  real leadoff_top_v = 1.5;  // highest in node the lead-off source reaches at vdd_ref
  real source_ohm[0:7];  // pad source and series resistor, which carry the lead-off current

  initial begin
    for (int k = 0; k < 9; k++) begin
      offset_v[k] = 0.5e-3;
      a1[k] = 0.9995;
      a2[k] = 0.0;
      a3[k] = 0.0;
      ron_ohm[k] = (k == 8) ? 300.0 : 1300.0;
    end
    for (int k = 0; k < 8; k++) source_ohm[k] = 2000.0;
    level_lo_code = '{-1.0, -1.0, -1.0};
    level_hi_code = '{-1.0, -1.0, -1.0};
    edge_ns = '{100.0, 50.0, 25.0};
    edge_fall_ns = '{0.0, 0.0, 0.0};
    tail_ns = '{20.0, 10.0, 5.0};
    tail_fall_ns = '{0.0, 0.0, 0.0};
    delay_code = '{-1.0, -1.0, -1.0};
    fall_delay_code = '{2.7, 2.6, 2.0};
    lead_code = '{0.0, 0.0, 0.0};
    fall_lead_code = '{0.0, 0.0, 0.0};
  end

  // PARAMETER FILE
  // Icarus compares strings in a case statement wrongly, so names go through if chains.
  function automatic bit set_parameter(input string name, input real value);
    int dot;
    int index;
    string base;
    string suffix;
    dot = -1;
    for (int i = 0; i < name.len(); i++) if (name[i] == "." && dot < 0) dot = i;
    if (dot < 0) begin
      if (name == "vdd") vdd_ref = value;
      else if (name == "vcm_v") vcm_v = value;
      else if (name == "bus_cap_f") bus_cap_f = value;
      else if (name == "pole_hz") pole_hz = value;
      else if (name == "pole2_hz") pole2_hz = value;
      else if (name == "unity_slope_per_v") unity_slope_per_v = value;
      else if (name == "unity_curve_per_v2") unity_curve_per_v2 = value;
      else if (name == "slew_rise_vps") slew_rise_vps = value;
      else if (name == "slew_fall_vps") slew_fall_vps = value;
      else if (name == "mirror_hz") mirror_hz = value;
      else if (name == "mirror_exponent") mirror_exponent = value;
      else if (name == "pair_tail_ns") pair_tail_ns = value;
      else if (name == "pair_tail_ratio") pair_tail_ratio = value;
      else if (name == "kick_ns") kick_ns = value;
      else if (name == "kick_ratio") kick_ratio = value;
      else if (name == "noise_white_vrthz") noise_white_vrthz = value;
      else if (name == "noise_corner_hz") noise_corner_hz = value;
      else if (name == "level_lo_v") level_lo_v = value;
      else if (name == "level_hi_v") level_hi_v = value;
      else if (name == "drive_delay_ns") drive_delay_ns = value;
      else if (name == "step_ns") step_ns = value;
      else if (name == "park_ns") park_ns = value;
      else if (name == "leadoff_a") leadoff_a = value;
      else if (name == "leadoff_top_v") leadoff_top_v = value;
      else return 0;
      return 1;
    end
    if (dot == 0 || dot == name.len() - 1) return 0;
    for (int i = dot + 1; i < name.len(); i++) if (name[i] < "0" || name[i] > "9") return 0;
    base   = name.substr(0, dot - 1);
    suffix = name.substr(dot + 1, name.len() - 1);
    index  = suffix.atoi();
    if (index > 8) return 0;
    if (base == "offset_v") offset_v[index] = value;
    else if (base == "a1") a1[index] = value;
    else if (base == "a2") a2[index] = value;
    else if (base == "a3") a3[index] = value;
    else if (base == "ron_ohm") ron_ohm[index] = value;
    else if (base == "source_ohm" && index < 8) source_ohm[index] = value;
    else if (index > 2) return 0;
    else if (base == "edge_ns") edge_ns[index] = value;
    else if (base == "edge_fall_ns") edge_fall_ns[index] = value;
    else if (base == "tail_ns") tail_ns[index] = value;
    else if (base == "tail_fall_ns") tail_fall_ns[index] = value;
    else if (base == "level_lo_v") level_lo_code[index] = value;
    else if (base == "level_hi_v") level_hi_code[index] = value;
    else if (base == "drive_delay_ns") delay_code[index] = value;
    else if (base == "drive_fall_delay_ns") fall_delay_code[index] = value;
    else if (base == "drive_lead_ns") lead_code[index] = value;
    else if (base == "drive_fall_lead_ns") fall_lead_code[index] = value;
    else return 0;
    return 1;
  endfunction

  // A line the model does not understand stops the run, because a silently skipped
  // figure would leave its typical default in a corner's model.
  task automatic read_parameters(input string path);
    int    handle;
    int    count;
    int    hash;
    int    number;
    string line;
    string name;
    string extra;
    real   value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "mazret_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      hash = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#" && hash < 0) hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      name  = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name == "") continue;
      if (count != 2) $fatal(1, "mazret_model: %s line %0d is not 'name value': %s", path, number, line);
      if (!set_parameter(name, value)) $fatal(1, "mazret_model: %s line %0d has unknown name %s", path, number, name);
    end
    $fclose(handle);
    if (number == 0) $fatal(1, "mazret_model: parameter file %s is empty", path);
  endtask

  // Unset figures of a code take the common ones.
  task automatic check_parameters;
    for (int k = 0; k < 3; k++) begin
      if (level_lo_code[k] < 0) level_lo_code[k] = level_lo_v;
      if (level_hi_code[k] < 0) level_hi_code[k] = level_hi_v;
      if (delay_code[k] < 0) delay_code[k] = drive_delay_ns;
      if (fall_delay_code[k] < 0) fall_delay_code[k] = delay_code[k];
      if (edge_fall_ns[k] <= 0) edge_fall_ns[k] = edge_ns[k];
      if (tail_fall_ns[k] <= 0) tail_fall_ns[k] = tail_ns[k];
      if (edge_ns[k] <= 0 || tail_ns[k] <= 0) $fatal(1, "mazret_model: edge code %0d has no ramp", k);
      if (lead_code[k] < 0 || fall_lead_code[k] < 0) $fatal(1, "mazret_model: edge code %0d has a negative lead", k);
    end
    for (int k = 0; k < 9; k++)
      if (ron_ohm[k] <= 0) $fatal(1, "mazret_model: ron_ohm.%0d must be positive", k);
    for (int k = 0; k < 8; k++)
      if (source_ohm[k] < 0) $fatal(1, "mazret_model: source_ohm.%0d must not be negative", k);
    if (vdd_ref <= 0 || bus_cap_f <= 0 || pole_hz <= 0 || pole2_hz <= 0 || step_ns <= 0
        || slew_rise_vps <= 0 || slew_fall_vps <= 0 || mirror_hz <= 0 || mirror_exponent <= 0
        || pair_tail_ns <= 0 || pair_tail_ratio < 0 || kick_ns <= 0 || park_ns <= 0 || leadoff_a < 0
        || leadoff_top_v <= 0)
      $fatal(1, "mazret_model: a supply, pole, slew, kick, step, park or lead-off parameter is out of range");
  endtask

  // NOISE
  // White density plus 1/f from one Lorentzian a decade, each of equal variance
  // ln(10) * K for a density of K/f with K = white^2 * corner.
  localparam int FLICKER_POLES = 12;
  bit  noise_on = 0;
  int  seed;
  real flicker[0:FLICKER_POLES-1];
  real flicker_keep[0:FLICKER_POLES-1];
  real flicker_kick[0:FLICKER_POLES-1];
  int  flicker_count = 0;
  real white_sigma;

  function real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task start_noise(input real dt);
    real k_flicker;
    real variance;
    real pole;
    white_sigma = noise_white_vrthz * $sqrt(1.0 / (2.0 * dt));
    k_flicker = noise_white_vrthz * noise_white_vrthz * noise_corner_hz;
    variance = $ln(10.0) * k_flicker;
    flicker_count = 0;
    for (int i = 0; i < FLICKER_POLES && k_flicker > 0; i++) begin
      pole = 10.0 ** (i - 1);  // 0.1 Hz upwards
      if (pole > 10.0 * noise_corner_hz) break;
      flicker_keep[i] = $exp(-2.0 * PI * pole * dt);
      flicker_kick[i] = $sqrt(variance * (1.0 - flicker_keep[i] * flicker_keep[i]));
      flicker[i] = $sqrt(variance) * gaussian();
      flicker_count = i + 1;
    end
  endtask

  function real noise_sample();
    real sum;
    sum = white_sigma * gaussian();
    for (int i = 0; i < flicker_count; i++) begin
      flicker[i] = flicker_keep[i] * flicker[i] + flicker_kick[i] * gaussian();
      sum += flicker[i];
    end
    return sum;
  endfunction

  // STEP COEFFICIENTS
  // The scheduler costs more than the arithmetic, so the state is advanced in frames of
  // SUBSTEPS steps and out changes once a frame (every 4 ns by default).
  localparam int SUBSTEPS = 4;
  real dt;
  real bus_keep[0:8];
  real unity_w;
  real half_slew;
  real slew_step;  // half the difference of the rising and falling slew rates
  real tail_keep;
  real mirror_step;
  real output_keep;
  real output_lag;
  real kick_keep;
  real park_keep;
  real rise_step[0:2];
  real rise_knee[0:2];
  real rise_keep[0:2];
  real fall_step[0:2];
  real fall_knee[0:2];
  real fall_keep[0:2];
  real rise_lead[0:2];
  real fall_lead[0:2];

  // The ramp runs at the code's initial rate until it meets the exponential approach
  // to its rail, where the driver's current source leaves saturation.
  task set_coefficients;
    dt = step_ns * 1.0e-9;
    for (int k = 0; k < 9; k++) bus_keep[k] = $exp(-dt / (ron_ohm[k] * bus_cap_f));
    unity_w = 2.0 * PI * pole_hz;
    half_slew = 0.25 * (slew_rise_vps + slew_fall_vps);
    slew_step = 0.5 * (slew_rise_vps - slew_fall_vps);
    tail_keep = $exp(-step_ns / pair_tail_ns);
    mirror_step = 2.0 * PI * mirror_hz * dt;
    output_keep = $exp(-2.0 * PI * pole2_hz * dt);
    output_lag = 1.0 - (1.0 - output_keep) / (2.0 * PI * pole2_hz * dt);
    kick_keep = $exp(-step_ns / kick_ns);
    park_keep = $exp(-step_ns / park_ns);
    for (int k = 0; k < 3; k++) begin
      rise_step[k] = step_ns / edge_ns[k];
      rise_knee[k] = tail_ns[k] / edge_ns[k];
      rise_keep[k] = $exp(-step_ns / tail_ns[k]);
      fall_step[k] = step_ns / edge_fall_ns[k];
      fall_knee[k] = tail_fall_ns[k] / edge_fall_ns[k];
      fall_keep[k] = $exp(-step_ns / tail_fall_ns[k]);
      rise_lead[k] = lead_code[k] / edge_ns[k];
      fall_lead[k] = fall_lead_code[k] / edge_fall_ns[k];
    end
  endtask

  // DRIVER TIMING
  // tp_gated reaches the ramp the code's delay later, timed to the sub-step.
  int  code = 0;  // edge code from drive
  bit  ramp_up = 0;
  bit  pending_up = 0;
  real pending_ns = -1.0;

  always @(tp_gated) begin
    if (pending_ns >= 0 && pending_ns <= $realtime) ramp_up = pending_up;
    pending_up = (tp_gated === 1'b1);
    pending_ns = $realtime + (pending_up ? delay_code[code] : fall_delay_code[code]);
  end

  // STATE
  real ramp = 0.0;  // distance from the low level, 1 at the high level
  real in8;
  real bus;
  real integrator;  // Miller capacitor, driven by the first stage
  real follower;
  real tail;  // pair tail node
  real mirror;  // mirror output current over the Miller capacitor (V/s)
  real kick;  // what out couples into in8
  int  channel = 0;

  function real static_gain(input int k, input real vin);
    real x;
    x = vin - vcm_v;
    return vcm_v + offset_v[k] + a1[k] * x + a2[k] * x * x + a3[k] * x * x * x;
  endfunction

  // SELECTION
  // The mux and the driver code change only on clock edges, so they are decoded there
  // and not in every step. With no switch closed, or two, the bus holds its charge.
  bit  connected = 0;
  real gain0;
  real gain1;
  real gain2;
  real gain3;
  real bus_hold;

  always @(en or drive) begin
    connected = ($countones(en) == 1) && !$isunknown(en);
    if (connected)
      for (int k = 0; k < 9; k++) if (en[k]) channel = k;
    code = (drive[2] === 1'b1) ? 2 : (drive[1] === 1'b1) ? 1 : 0;
    set_channel();
  end

  task set_channel;
    gain0 = vcm_v + offset_v[channel];
    gain1 = a1[channel];
    gain2 = a2[channel];
    gain3 = a3[channel];
    bus_hold = bus_keep[channel];
  endtask

  // LEAD-OFF
  // lo_en drives leadoff_a through the pad's source impedance, up to the top of the source's
  // range, which follows the supply.
  function real pad_node(input int k, input real level);
    real shifted;
    real top;
    if (lo_en !== 1'b1) return level;
    shifted = level + leadoff_a * source_ohm[k];
    top = leadoff_top_v * vdd / vdd_ref;
    if (shifted <= top) return shifted;
    return (level > top) ? level : top;
  endfunction

  // ln(cosh(y)) without overflow for large y
  function automatic real log_cosh(input real y);
    real magnitude;
    magnitude = (y < 0) ? -y : y;
    return magnitude + $ln(1.0 + $exp(-2.0 * magnitude)) - $ln(2.0);
  endfunction

  // RUN
  string path;
  real   x;
  real   level_base;
  real   level_span;
  real   scale;
  real   source;
  real   target;
  real   error;
  real   slew;
  real   drive_x;
  real   reference;
  real   tail_next;
  real   pair;
  real   split;
  real   direct;
  real   mirror_in;
  real   push;
  real   next;
  real   previous;
  real   now_ns;
  real   level;
  real   loop_w;
  real   advance;

  initial begin
    #0;
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    check_parameters();
    set_coefficients();
    set_channel();
    if ($value$plusargs("noise_seed=%d", seed)) begin
      noise_on = 1;
      start_noise(dt);
    end
    bus = vcm_v;
    integrator = static_gain(0, vcm_v);
    follower = integrator;
    tail = follower;
    mirror = half_slew;
    kick = 0.0;
    out = follower;
    in8 = level_lo_v;

    forever begin
      now_ns = $realtime;
      #(SUBSTEPS * step_ns);

      scale = vdd / vdd_ref;
      level_base = scale * level_lo_code[code];
      level_span = scale * (level_hi_code[code] - level_lo_code[code]);

      for (int s = 1; s <= SUBSTEPS; s++) begin
        // driver ramp
        // A ramp that starts softly fits to a linear start before tp_gated moves. The model
        // cannot start it early, so the ramp takes that lead in the sub-step of the edge.
        advance = 0.0;
        if (pending_ns >= 0 && now_ns + s * step_ns >= pending_ns) begin
          ramp_up = pending_up;
          pending_ns = -1.0;
          advance = ramp_up ? rise_lead[code] : fall_lead[code];
        end
        if (ramp_up) begin
          // 1 - ramp does not give the knee back exactly, so the test allows for rounding
          drive_x = 1.0 - ramp;
          if (drive_x > rise_knee[code] + 1e-12) begin
            drive_x -= rise_step[code] + advance;
            if (drive_x < rise_knee[code]) drive_x = rise_knee[code];
          end else drive_x *= rise_keep[code];
          ramp = 1.0 - drive_x;
        end else begin
          if (ramp > fall_knee[code]) begin
            ramp -= fall_step[code] + advance;
            if (ramp < fall_knee[code]) ramp = fall_knee[code];
          end else ramp *= fall_keep[code];
        end
        in8 = level_base + level_span * ramp + kick;

        // switch and bus capacitance
        // While park is high the bus is held at vss, so a follower that wakes sees 0 V.
        if (park === 1'b1) bus = 0.0;
        else if (connected) begin
          case (channel)
            0: source = pad_node(0, pad0);
            1: source = pad_node(1, pad1);
            2: source = pad_node(2, pad2);
            3: source = pad_node(3, pad3);
            4: source = pad_node(4, pad4);
            5: source = pad_node(5, pad5);
            6: source = pad_node(6, pad6);
            7: source = pad_node(7, pad7);
            default: source = in8;
          endcase
          bus = source + (bus - source) * bus_hold;
        end

        // park switch
        // While park is high the second stage has no pull-up and out is pulled to vss, so the
        // follower starts from there, on a bus at vss, once it is released.
        if (park === 1'b1) begin
          integrator *= park_keep;
          previous = follower;
          follower = integrator;
          tail = follower;
          mirror = half_slew;
        end else begin
          // follower
          // The pair current is split by a tanh of the error. The bus side drives the Miller
          // integrator at once, the mirror side through the mirror pole, which slows as its
          // current falls, so out undershoots after a falling edge. The tail node follows the
          // soft minimum of the two gates (the lower gate once the pair is steered), and its
          // charge adds to the pair current. The pair current moves smoothly from its falling
          // to its rising figure as the pair is steered. A jump there, or a hard minimum, would
          // kink the loop at zero error, so the settled follower would chatter and a sine's
          // slope would fold into its harmonics. The pair's gm, and with it the loop's
          // unity-gain frequency, moves with the level, which sets the distortion of a sine.
          x = bus - vcm_v;
          target = gain0 + x * (gain1 + x * (gain2 + x * gain3));
          if (noise_on) target += noise_sample();
          error = target - follower;
          level = target - vcm_v;
          loop_w = unity_w * (1.0 + unity_slope_per_v * level + unity_curve_per_v2 * level * level);
          slew = 2.0 * half_slew + slew_step * $tanh(error * loop_w / (2.0 * half_slew));
          reference = 0.5 * (target + follower) - 0.5 * slew / loop_w * log_cosh(error * loop_w / slew);
          tail_next = reference + (tail - reference) * tail_keep;
          pair = slew - pair_tail_ratio * (tail_next - tail) / dt;
          tail = tail_next;
          split = $tanh(error * loop_w / slew);
          direct = 0.5 * pair * (1.0 - split);
          mirror_in = 0.5 * pair * (1.0 + split);
          push = mirror - direct;
          drive_x = mirror_step * $pow(((mirror > 1e-6 * half_slew) ? mirror : 1e-6 * half_slew) / half_slew, mirror_exponent);
          mirror = mirror_in + (mirror - mirror_in) * $exp(-drive_x);
          next = integrator + push * dt;
          previous = follower;
          follower = next + (follower - integrator) * output_keep - (next - integrator) * output_lag;
          integrator = next;
        end

        // out back into in8 through the pair, only while the driver is on the bus
        if (connected && channel == 8) kick = kick * kick_keep + kick_ratio * (follower - previous);
        else kick = 0.0;
      end
      out = follower;
    end
  end

endmodule
