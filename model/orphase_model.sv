// ----------------------------------------------------------------------------
// orphase_model.sv   Timed real-number model of Orphase
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module orphase_model #(
  parameter PARAMS = "",
  parameter VIEW   = "pins"
) (
  input  logic       rst_n,
  input  logic       chan1,
  input  logic       chan0,
  input  logic [2:0] trim,
  output logic       clk16,
  output logic       sideband,
  output logic       direct,
  output real        lo_i,
  output real        lo_q
);

  // ==========================================================================
  // Frequency plan and time step
  // ==========================================================================
  localparam real PI       = 3.14159265358979324;
  localparam real F0       = 7987.2e6;
  localparam real F2       = F0 / 2.0;
  localparam real F16      = F0 / 16.0;
  localparam real W2       = 2.0 * PI * F2;
  localparam real W16      = 2.0 * PI * F16;
  localparam real TS       = 1.0 / (8.0 * F0);    // 128 samples a clk16 period
  localparam int  SUBSTEPS = 8;                   // trapezoidal steps a sample
  localparam real H        = TS / SUBSTEPS;

  // cells: 0 I2*I16 and 1 Q2*Q16 into the I tank, 2 Q2*I16 and 3 I2*Q16 into
  // the Q tank; states: 0 channel 1, 1 channel 3
  localparam int II = 0, IQ = 1, QI = 2, QQ = 3;

  // ==========================================================================
  // Parameters, ideal unless PARAMS names a file
  // ==========================================================================
  // tank per trim code: shunt conductance, capacitance, coil and its loss
  real tank_g   [2][8];
  real tank_c   [2][8];
  real tank_l   [2][8];
  real tank_r   [2][8];

  // Gilbert cells: current amplitude (A) of the upper and lower sideband,
  // and the f0/2 and f0/16 phases (rad) that they carry
  real cell_up  [4][2];
  real cell_low [4][2];
  real cell_lo2 [4][2];
  real cell_lo16[4][2];

  // divider quadrature errors beyond those of the cells' drives (rad),
  // taken by the Q buses
  real div_q2_err;
  real div_q16_err;

  // f0/16 path: three RC poles and the polyphase notch (Hz)
  real rc_pole[3];
  real notch;

  // output path: gain, pole (Hz), and the level (V) and knee of its soft
  // limit; channel 2 amplitude at the pins (V) and its phase (rad)
  real out_gain;
  real out_pole;
  real out_limit;
  real out_knee;
  real direct_amp;
  real direct_phase;

  // control timing: clk16 edge to tail and mux steering, and steering time
  real t_control;
  real t_steer;

  string names[$];
  real   values[$];

  function automatic bit known(input string key);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real param(input string key);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == key) return values[i];
    $fatal(1, "orphase_model: %s has no value in %s", key, PARAMS);
    return 0.0;
  endfunction

  function automatic void ideal();
    real centre;
    // Q_L of 6 and 380 ohm, centre at 3993.6 MHz at code 3, 1.6% a code
    for (int tank = 0; tank < 2; tank++)
      for (int code = 0; code < 8; code++) begin
        centre = F2 * (1.0 - 0.016 * (code - 3));
        tank_g[tank][code] = 1.0 / 380.0;
        tank_c[tank][code] = 6.0 / (2.0 * PI * centre * 380.0);
        tank_l[tank][code] = 1.0 / ((2.0 * PI * centre) ** 2 * tank_c[tank][code]);
        tank_r[tank][code] = 0.0;
      end
    for (int gilbert = 0; gilbert < 4; gilbert++)
      for (int state = 0; state < 2; state++) begin
        cell_up[gilbert][state]  = 0.6e-3;
        cell_low[gilbert][state] = 0.6e-3;
      end
    // I = cos(w2)cos(w16) -+ sin(w2)sin(w16), Q = sin(w2)cos(w16) +- cos(w2)sin(w16)
    for (int state = 0; state < 2; state++) begin
      cell_lo2[II][state]  = 0.0;       cell_lo16[II][state] = 0.0;
      cell_lo2[IQ][state]  = -PI / 2.0; cell_lo16[IQ][state] = (state ? PI / 2.0 : -PI / 2.0);
      cell_lo2[QI][state]  = -PI / 2.0; cell_lo16[QI][state] = 0.0;
      cell_lo2[QQ][state]  = 0.0;       cell_lo16[QQ][state] = (state ? -PI / 2.0 : PI / 2.0);
    end
    div_q2_err   = 0.0;
    div_q16_err  = 0.0;
    rc_pole      = '{2.0e9, 2.0e9, 2.0e9};
    notch        = 3.0 * F16;
    out_gain     = 1.0;
    out_pole     = 8.0e9;
    out_limit    = 2.0;
    out_knee     = 2.0;
    direct_amp   = 0.3;
    direct_phase = 0.0;
    t_control    = 0.6e-9;
    t_steer      = 0.1e-9;
  endfunction

  function automatic void load(input string path);
    int    fd;
    int    count;
    string name;
    real   value;
    string tanks[2] = '{"i", "q"};
    string cells[4] = '{"ii", "iq", "qi", "qq"};
    string states[2] = '{"ch1", "ch3"};

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "orphase_model: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        names.push_back(name);
        values.push_back(value);
      end else if (count != -1) begin
        $fatal(1, "orphase_model: unreadable line in %s", path);
      end
    end
    $fclose(fd);

    for (int tank = 0; tank < 2; tank++)
      for (int code = 0; code < 8; code++) begin
        tank_g[tank][code] = param($sformatf("tank_%s_g_%0d", tanks[tank], code));
        tank_c[tank][code] = param($sformatf("tank_%s_c_%0d", tanks[tank], code));
        tank_l[tank][code] = param($sformatf("tank_%s_l_%0d", tanks[tank], code));
        tank_r[tank][code] = param($sformatf("tank_%s_r_%0d", tanks[tank], code));
      end
    for (int gilbert = 0; gilbert < 4; gilbert++)
      for (int state = 0; state < 2; state++) begin
        cell_up[gilbert][state]   = param($sformatf("cell_%s_%s_up_a", cells[gilbert], states[state]));
        cell_low[gilbert][state]  = param($sformatf("cell_%s_%s_low_a", cells[gilbert], states[state]));
        cell_lo2[gilbert][state]  = param($sformatf("cell_%s_%s_lo2_deg", cells[gilbert], states[state])) * PI / 180.0;
        cell_lo16[gilbert][state] = param($sformatf("cell_%s_%s_lo16_deg", cells[gilbert], states[state])) * PI / 180.0;
      end
    for (int pole = 0; pole < 3; pole++)
      rc_pole[pole] = param($sformatf("rc_pole_%0d_hz", pole + 1));
    notch = param("notch_hz");
    if (VIEW == "pins") begin
      // The cells carry the quadrature of the drives that they were measured
      // with. A file from a divider run adds the divider's own errors.
      if (known("div_q2_err_deg")) div_q2_err = param("div_q2_err_deg") * PI / 180.0;
      if (known("div_q16_err_deg")) div_q16_err = param("div_q16_err_deg") * PI / 180.0;
      out_gain     = param("out_gain");
      out_pole     = param("out_pole_hz");
      out_limit    = param("out_limit_v");
      out_knee     = param("out_knee");
      direct_amp   = param("direct_amp_v");
      direct_phase = param("direct_deg") * PI / 180.0;
    end
  endfunction

  initial begin
    ideal();
    if (PARAMS != "") load(PARAMS);
    if (VIEW != "pins" && VIEW != "tank") $fatal(1, "orphase_model: VIEW is pins or tank");
  end

  // ==========================================================================
  // f0/16 path: gate harmonics after the RC poles and the notch
  // ==========================================================================
  // A quadrature square wave's third harmonic has the reversed I/Q sequence,
  // so the polyphase notch passes it with (1 - f/fn) and the fifth with
  // (1 + f/fn), over (1 + j f/fn). Harmonic h of the gate, relative to the
  // fundamental, has the square wave's (-1)^((h-1)/2)/h.
  real harmonic_amp  [3];
  real harmonic_phase[3];

  task automatic path_response(input real frequency, input int polarity,
                               output real magnitude, output real phase);
    real ratio;
    magnitude = 1.0;
    phase     = 0.0;
    for (int pole = 0; pole < 3; pole++) begin
      ratio     = frequency / rc_pole[pole];
      magnitude = magnitude / $sqrt(1.0 + ratio * ratio);
      phase     = phase - $atan(ratio);
    end
    ratio     = frequency / notch;
    magnitude = magnitude * $abs(1.0 + polarity * ratio) / $sqrt(1.0 + ratio * ratio);
    phase     = phase - $atan(ratio) + ((1.0 + polarity * ratio) < 0.0 ? PI : 0.0);
  endtask

  initial begin
    real magnitude [3];
    real phase     [3];
    #0;
    path_response(F16,       1,  magnitude[0], phase[0]);
    path_response(3.0 * F16, -1, magnitude[1], phase[1]);
    path_response(5.0 * F16, 1,  magnitude[2], phase[2]);
    harmonic_amp[0]   = 1.0;
    harmonic_phase[0] = 0.0;
    harmonic_amp[1]   = magnitude[1] / (3.0 * magnitude[0]);
    harmonic_phase[1] = phase[1] - 3.0 * phase[0] + PI;
    harmonic_amp[2]   = magnitude[2] / (5.0 * magnitude[0]);
    harmonic_phase[2] = phase[2] - 5.0 * phase[0];
  end

  // ==========================================================================
  // Clock and channel select
  // ==========================================================================
  longint sample = 0;

  chan_retimer retimer (
    .clk16    (clk16),
    .rst_n    (rst_n),
    .chan     ({chan1, chan0}),
    .sideband (sideband),
    .direct   (direct)
  );

  // The tails and the mux follow the retimer t_control later, and steer
  // linearly over t_steer.
  real sideband_at;
  real direct_at;
  logic sideband_from;
  logic direct_from;

  initial begin
    sideband_at   = -1.0;
    direct_at     = -1.0;
    sideband_from = 1'b0;
    direct_from   = 1'b1;
  end

  logic sideband_last = 1'b0;
  logic direct_last   = 1'b1;

  always @(sideband or direct) begin
    if (sideband !== sideband_last) begin
      sideband_from = sideband_last;
      sideband_at   = $realtime * 1e-12 + t_control;
      sideband_last = sideband;
    end
    if (direct !== direct_last) begin
      direct_from = direct_last;
      direct_at   = $realtime * 1e-12 + t_control;
      direct_last = direct;
    end
  end

  function automatic real steer(input real time_s, input real at, input logic from, input logic to);
    real share;
    if (at < 0.0 || time_s >= at + t_steer) return to === 1'b1 ? 1.0 : 0.0;
    if (time_s <= at) return from === 1'b1 ? 1.0 : 0.0;
    share = (time_s - at) / t_steer;
    return (from === 1'b1 ? 1.0 - share : share);
  endfunction

  // ==========================================================================
  // Cell currents into a tank
  // ==========================================================================
  // i(t) = sum over the tank's two cells and the harmonics h of the gate of
  //   up  * r_h * cos((w2 + h w16) t + lo2 + h lo16 + psi_h)
  //   low * r_h * cos((w2 - h w16) t + lo2 - h lo16 - psi_h)
  // with the switched cell's two states weighted by the tail steering.
  function automatic real cell_current(input int gilbert, input int state, input real time_s);
    real lo2;
    real lo16;
    real result;
    real harmonic;
    lo2  = cell_lo2[gilbert][state];
    lo16 = cell_lo16[gilbert][state];
    if (VIEW == "pins") begin
      if (gilbert == IQ || gilbert == QI) lo2 = lo2 - div_q2_err;
      if (gilbert == IQ || gilbert == QQ) lo16 = lo16 - div_q16_err;
    end
    result = 0.0;
    for (int h = 0; h < 3; h++) begin
      harmonic = 2 * h + 1;
      result += cell_up[gilbert][state] * harmonic_amp[h]
              * $cos((W2 + harmonic * W16) * time_s + lo2 + harmonic * lo16 + harmonic_phase[h]);
      result += cell_low[gilbert][state] * harmonic_amp[h]
              * $cos((W2 - harmonic * W16) * time_s + lo2 - harmonic * lo16 - harmonic_phase[h]);
    end
    return result;
  endfunction

  function automatic real tank_current(input int tank, input real time_s);
    real share;
    int  fixed;
    int  switched;
    fixed    = tank ? QI : II;
    switched = tank ? QQ : IQ;
    share    = steer(time_s, sideband_at, sideband_from, sideband);
    if (share == 0.0) return cell_current(fixed, 0, time_s) + cell_current(switched, 0, time_s);
    if (share == 1.0) return cell_current(fixed, 1, time_s) + cell_current(switched, 1, time_s);
    return (1.0 - share) * (cell_current(fixed, 0, time_s) + cell_current(switched, 0, time_s))
         + share * (cell_current(fixed, 1, time_s) + cell_current(switched, 1, time_s));
  endfunction

  // ==========================================================================
  // Tanks
  // ==========================================================================
  // C dv/dt = i - G v - iL,  L diL/dt = v - R iL, by the trapezoidal rule
  real tank_v   [2] = '{0.0, 0.0};
  real tank_il  [2] = '{0.0, 0.0};
  real tank_in  [2] = '{0.0, 0.0};
  real tank_i;
  real tank_q;

  function automatic void tank_step(input int tank, input int code, input real drive);
    real g, c, l, r;
    real a11, a12, a21, a22;
    real m11, m12, m21, m22, determinant;
    real b1, b2, v_next, il_next;
    g = tank_g[tank][code];
    c = tank_c[tank][code];
    l = tank_l[tank][code];
    r = tank_r[tank][code];

    // x' = A x + B i, A = [-g/c -1/c; 1/l -r/l], B = [1/c; 0]
    a11 = -g / c; a12 = -1.0 / c; a21 = 1.0 / l; a22 = -r / l;

    // (I - hA/2) x1 = (I + hA/2) x0 + h/2 B (i0 + i1)
    b1 = tank_v[tank] + H / 2.0 * (a11 * tank_v[tank] + a12 * tank_il[tank])
       + H / 2.0 * (tank_in[tank] + drive) / c;
    b2 = tank_il[tank] + H / 2.0 * (a21 * tank_v[tank] + a22 * tank_il[tank]);
    m11 = 1.0 - H / 2.0 * a11; m12 = -H / 2.0 * a12;
    m21 = -H / 2.0 * a21;      m22 = 1.0 - H / 2.0 * a22;
    determinant = m11 * m22 - m12 * m21;
    v_next  = (b1 * m22 - m12 * b2) / determinant;
    il_next = (m11 * b2 - m21 * b1) / determinant;

    tank_v[tank]  = v_next;
    tank_il[tank] = il_next;
    tank_in[tank] = drive;
  endfunction

  // ==========================================================================
  // Output path
  // ==========================================================================
  // mux and buffer: gain with one pole, then x / (1 + |x/L|^k)^(1/k), which is
  // linear and then flat at +-L; channel 2 comes from f0/2 through the mux
  real pole_state[2] = '{0.0, 0.0};
  real pole_in   [2] = '{0.0, 0.0};

  function automatic real soft_limit(input real x);
    return x / ((1.0 + ($abs(x) / out_limit) ** out_knee) ** (1.0 / out_knee));
  endfunction

  function automatic real output_step(input int tank, input real tank_voltage, input real time_s);
    real omega;
    real direct_share;
    real direct_wave;
    real mixed;
    omega = 2.0 * PI * out_pole;

    // one pole by the trapezoidal rule over a whole sample
    pole_state[tank] = ((1.0 - omega * TS / 2.0) * pole_state[tank]
                      + omega * TS / 2.0 * (tank_voltage + pole_in[tank])) / (1.0 + omega * TS / 2.0);
    pole_in[tank] = tank_voltage;

    direct_share = steer(time_s, direct_at, direct_from, direct);
    direct_wave  = direct_amp * $cos(W2 * time_s + direct_phase
                                     - (tank ? PI / 2.0 + div_q2_err : 0.0));
    mixed = (1.0 - direct_share) * out_gain * pole_state[tank] + direct_share * direct_wave;
    return soft_limit(mixed);
  endfunction

  // ==========================================================================
  // Sample loop
  // ==========================================================================
  real  time_s;
  int   code;

  initial begin
    clk16  = 1'b0;
    lo_i   = 0.0;
    lo_q   = 0.0;
    tank_i = 0.0;
    tank_q = 0.0;
    #0;
    forever begin
      #(TS * 1e12);
      sample = sample + 1;
      clk16  = (sample % 128) >= 64;
      code   = trim;
      for (int step = 1; step <= SUBSTEPS; step++) begin
        time_s = ((sample - 1) * SUBSTEPS + step) * H;
        tank_step(0, code, tank_current(0, time_s));
        tank_step(1, code, tank_current(1, time_s));
      end
      time_s = sample * TS;
      tank_i = tank_v[0];
      tank_q = tank_v[1];
      if (VIEW == "tank") begin
        lo_i = tank_i;
        lo_q = tank_q;
      end else begin
        lo_i = output_step(0, tank_i, time_s);
        lo_q = output_step(1, tank_q, time_s);
      end
    end
  end

endmodule
