// Real-number model of the sram16x16 macro: the pins behave as the macro, and the access time,
// bitline boost and write success follow the supply, RANGE and the corner's coefficients.
`timescale 1ns/1ps

module sram16x16_rnm (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        RANGE,
  input  real         vdd
);

  // storage, one word per row
  logic [15:0] mem [16];

  // Coefficients, overridden at run time by plusargs of the same name (+c_load_ff=190.0).
  // The defaults are the model bench's tt fit on the extracted core.

  // boost divider: drawn MIM capacitors of one slice and the load they boost
  real c_plate_ff   = 14.58;   // Cboost on PLATE, fires in both ranges
  real c_platel_ff  = 18.36;   // Cboost on PLATEL, fires in the low range only
  real c_load_ff    = 185.3;   // boosted load: half-bitline, T, NBOOST, junctions and wiring
  real v_pre_low_mv = 24.15;    // boost node below ground when the plate starts to fall, low range
  real v_pre_nom_mv = 33.55;    // the same in the nominal range, where the plate edge comes later
  real g_res_mv     = 8.21;     // Nd's residual while it drains the plate's kick, per volt of swing

  // Wbias generator: PMOS threshold and slope, the four-NFET stack's square law
  real v_tp         = 0.813;    // threshold of the reference, WBIAS diode and pull-up devices
  real n_ut         = 0.0362;   // slope factor times the thermal voltage, V
  real k_stack      = 6631.0;   // stack's mirrored current per V^2 of excess supply, pull-up units
  real v_on         = 1.386;    // VDD where the stack starts to conduct

  // release of Nd against the plate edge
  real f_floor      = 0.0106;    // floor device's release current, as a share of the full mirror current
  real t_rel_ns     = 0.010;    // release delay after fire with the full mirror current
  real t_lead_ns    = 0.411;    // plate edge (half swing) after fire
  real lag_low_ns   = -0.437;   // release lag in the low range, where the RANGE device releases Nd
  real t_fall_ns    = 0.274;    // plate fall time, full swing

  // write
  real tau_flip     = 0.131;    // cell flip time constant, ns*V
  real v_t_flip     = 1.158;    // effective threshold of the flip
  real tau_pulse    = 3.127;    // wordline pulse constant, ns*V
  real v_t_pulse    = 0.286;    // effective threshold of the replica-timed pulse

  // read
  real tau_cell     = 0.269;    // wordline to SAE: bitline discharge by the cell current, ns*V^1.3
  real v_t_cell     = 0.580;    // cell read path threshold
  real tau_gate     = 0.0673;   // one logic stage, ns*V
  real v_t_gate     = 0.916;    // logic threshold
  real sense_stages = 3.0;     // SAE to Q: sense amplifier and output latch
  real tau_ctrl     = 0.75;     // CLK pin to wordline: clock buffer, controller, flops, decoder, driver, ns*V
  real v_t_ctrl     = 1.05;     // that path's effective threshold

  localparam real ALPHA = 1.3;  // velocity-saturation exponent of the cell current

  // drawn W/L of the WBIAS diode and of the reference device, each against the long pull-up
  localparam real DIODE_RATIO     = 10.0;
  localparam real REFERENCE_RATIO = 16.0 / 3.0;
  localparam real SLOPE_FACTOR    = 1.4;

  initial begin
    void'($value$plusargs("c_plate_ff=%f", c_plate_ff));
    void'($value$plusargs("c_platel_ff=%f", c_platel_ff));
    void'($value$plusargs("c_load_ff=%f", c_load_ff));
    void'($value$plusargs("v_pre_low_mv=%f", v_pre_low_mv));
    void'($value$plusargs("v_pre_nom_mv=%f", v_pre_nom_mv));
    void'($value$plusargs("g_res_mv=%f", g_res_mv));
    void'($value$plusargs("n_ut=%f", n_ut));
    void'($value$plusargs("k_stack=%f", k_stack));
    void'($value$plusargs("v_on=%f", v_on));
    void'($value$plusargs("f_floor=%f", f_floor));
    void'($value$plusargs("t_rel_ns=%f", t_rel_ns));
    void'($value$plusargs("t_lead_ns=%f", t_lead_ns));
    void'($value$plusargs("lag_low_ns=%f", lag_low_ns));
    void'($value$plusargs("t_fall_ns=%f", t_fall_ns));
    void'($value$plusargs("v_tp=%f", v_tp));
    void'($value$plusargs("tau_flip=%f", tau_flip));
    void'($value$plusargs("v_t_flip=%f", v_t_flip));
    void'($value$plusargs("tau_pulse=%f", tau_pulse));
    void'($value$plusargs("v_t_pulse=%f", v_t_pulse));
    void'($value$plusargs("tau_cell=%f", tau_cell));
    void'($value$plusargs("v_t_cell=%f", v_t_cell));
    void'($value$plusargs("tau_gate=%f", tau_gate));
    void'($value$plusargs("v_t_gate=%f", v_t_gate));
    void'($value$plusargs("sense_stages=%f", sense_stages));
    void'($value$plusargs("tau_ctrl=%f", tau_ctrl));
    void'($value$plusargs("v_t_ctrl=%f", v_t_ctrl));
  end

  // EKV interpolation of a PMOS's normalised current at overdrive v
  function automatic real ekv(input real v);
    real z;
    z = v / (2.0 * n_ut);
    if (z > 30.0) return z * z;
    return $ln(1.0 + $exp(z)) ** 2;
  endfunction

  // current into WBIAS at VDD - WBIAS = x, long pull-up and diode, in pull-up units
  function automatic real node_current(input real supply, input real x);
    return ekv(supply - v_tp) - ekv(supply - v_tp - SLOPE_FACTOR * x) + DIODE_RATIO * ekv(x - v_tp);
  endfunction

  // VDD - WBIAS where the node takes what the stack's mirror leaves of the reference
  function automatic real source_gate(input real supply);
    real left, low, high, middle;
    left = REFERENCE_RATIO * ekv(supply - v_tp);
    if (supply > v_on) left = left - k_stack * (supply - v_on) ** 2;
    if (left < 0.0) left = 0.0;
    low = 0.0;
    high = supply;
    for (int step = 0; step < 50; step++) begin
      middle = 0.5 * (low + high);
      if (node_current(supply, middle) > left) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // boost: the capacitive divider, less what Nd drains while it still holds the boost node
  real v_sg, share, v_wbias, lag_ns, kept, full_mv, residual_mv, boost_mv;
  always_comb begin
    // The release device mirrors the WBIAS diode, so its current is the diode's share of the reference.
    v_sg        = source_gate(vdd);
    v_wbias     = vdd - v_sg;
    share       = DIODE_RATIO * ekv(v_sg - v_tp) / (REFERENCE_RATIO * ekv(vdd - v_tp));
    lag_ns      = RANGE ? lag_low_ns
                        : t_rel_ns * (1.0 + f_floor) / (f_floor + share) - t_lead_ns;
    kept        = 1.0 / (1.0 + $exp(4.0 * lag_ns / t_fall_ns));
    full_mv     = RANGE ? -(1000.0 * vdd * (c_plate_ff + c_platel_ff)
                            / (c_plate_ff + c_platel_ff + c_load_ff) + v_pre_low_mv)
                        : -(1000.0 * vdd * c_plate_ff
                            / (c_plate_ff + c_platel_ff + c_load_ff) + v_pre_nom_mv);
    residual_mv = -g_res_mv * vdd;
    boost_mv    = residual_mv + (full_mv - residual_mv) * kept;
  end

  // access time: control, bitline discharge by the cell, sense and output
  real t_ctrl_ns, t_gate_ns, t_cell_ns, t_access_ns;
  always_comb begin
    t_ctrl_ns   = tau_ctrl / (vdd - v_t_ctrl);
    t_gate_ns   = tau_gate / (vdd - v_t_gate);
    t_cell_ns   = tau_cell / ((vdd - v_t_cell) ** ALPHA);
    t_access_ns = t_ctrl_ns + t_cell_ns + sense_stages * t_gate_ns;
  end

  // write success: the cell must flip inside the wordline pulse
  real t_flip_ns, t_pulse_ns;
  logic write_ok;
  always_comb begin
    t_flip_ns  = tau_flip / (vdd - v_t_flip);
    t_pulse_ns = tau_pulse / (vdd - v_t_pulse);
    write_ok   = (vdd > v_t_flip) && (t_flip_ns < t_pulse_ns);
  end

  // one cycle per rising CLK; Q moves only in reads, one access time after the edge
  always @(posedge CLK) begin
    if (!CEN && !WEN) begin
      if (write_ok) mem[A] <= D;
    end else if (!CEN && WEN) begin
      Q <= #(t_access_ns) mem[A];
    end
  end

endmodule
