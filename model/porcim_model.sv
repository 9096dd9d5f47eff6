`timescale 1ns / 1ps

module porcim_model #(
    parameter real VREF_I = 0.45,         // vref_i under the string's load (V)
    parameter real VDD = 1.2,             // CS high level (V)
    parameter real CU = 26.6e-15,         // unit top plate to everything outside the line (F)
    parameter real CU_SLOPE = -0.11e-15,  // its voltage coefficient (F/V)
    parameter real CPAR = 65.9e-15,       // line to everything outside the units (F)
    parameter real CPAR_SLOPE = -1.6e-15, // its voltage coefficient (F/V)
    parameter real VT_GND = 0.323,        // MC threshold with its source at ground (V)
    parameter real VT_REF = 0.376,        // MC threshold with its source at vref_i (V)
    parameter real BETA_GND = 226.0e-6,   // MC beta at ground (A/V2)
    parameter real BETA_REF = 215.0e-6,   // MC beta at vref_i (A/V2)
    parameter real CCH = 1.61e-15,        // MC channel capacitance, W L Cox (F)
    parameter real COL = 0.153e-15,       // MC gate overlap onto the top plate (F)
    parameter real RAMP_GND = 0.945e9,    // CS fall rate where a ground unit opens (V/s)
    parameter real RAMP_REF = 1.224e9,    // CS fall rate where a vref_i unit opens (V/s)
    parameter real DROP_GND = -2.7e-3,    // a ground row's level at its unit's cut-off, less its settled level (V)
    parameter real DROP_REF = -5.2e-3,    // the same for a vref_i row (V)
    parameter real QSH0 = 27.1e-15,       // charge the sixteen share switches put on the line (C)
    parameter real QSH1 = -28.5e-15,      // its slope with the level (C/V)
    parameter real QSH2 = 2.4e-15,        // its curvature (C/V2)
    parameter real VCL0 = -12.6e-3,       // line after the reset switch opens (V)
    parameter real OFFSET = -2.0e-3,      // comparator trip point, line minus threshold (V)
    parameter real INPUT_NS = 1.0,        // CLK rise to the column taking its inputs (ns)
    parameter real DECISION_NS = 15.0     // CLK rise to DOUT (ns)
) (
    input  logic        CLK,
    input  logic [15:0] A,
    input  logic [15:0] WLS,
    input  logic        WEN,
    input  logic        DIN,
    input  logic [5:0]  TH,
    output logic        DOUT
);
  real line;              // CL before the comparator clock of the current cycle (V)
  real threshold;         // VTH of the current cycle (V)

  localparam real PI = 3.14159265358979;
  localparam int UNITS = 16;

  logic [15:0] weight;
  logic [15:0] written;
  int count;

  initial begin
    weight = '0;
    DOUT = 1'b0;
  end

  // Abramowitz and Stegun 7.1.26, absolute error below 1.5e-7
  function automatic real erf(input real x);
    real magnitude, t, y;
    magnitude = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.3275911 * magnitude);
    y = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
        + t * (-1.453152027 + t * 1.061405429)))) * $exp(-magnitude * magnitude);
    return (x < 0.0) ? -y : y;
  endfunction

  // turn-off step on the top plate, Sheu and Hu eq. 8 with the overlap term of eq. 9 (gate low at 0 V)
  function automatic real turn_off_step(input real source, input real vt, input real beta, input real ramp);
    real spread, overdrive;
    spread = $sqrt(2.0 * ramp * CU / beta);
    overdrive = VDD - source - vt;
    return -(COL + CCH / 2.0) / CU * ($sqrt(PI) / 2.0) * spread * erf(overdrive / spread)
           - COL / CU * (source + vt);
  endfunction

  // charge against ground, compute cell note, each capacitance linear in its voltage
  function automatic real unit_charge(input real volts);
    return CU * volts + CU_SLOPE * volts * volts / 2.0;
  endfunction

  function automatic real line_charge(input real volts);
    return CPAR * volts + CPAR_SLOPE * volts * volts / 2.0;
  endfunction

  // share switches' channel and SH coupling, column note (line levels), fitted against the level
  function automatic real share_charge(input real volts);
    return QSH0 + QSH1 * volts + QSH2 * volts * volts;
  endfunction

  // column note, line levels: charge before the share equals charge after it
  // eq. 8 takes an ideal source, so each unit opens from its row's level at cut-off, which the channel
  // charge returning through the bitcell and row driver has pulled down
  function automatic real level(input int units_high);
    real held, low, high, middle, source;
    source = VREF_I + DROP_REF;
    held = units_high * unit_charge(source + turn_off_step(source, VT_REF, BETA_REF, RAMP_REF));
    source = DROP_GND;
    held += (UNITS - units_high) * unit_charge(source + turn_off_step(source, VT_GND, BETA_GND, RAMP_GND))
          + line_charge(VCL0);
    low = -1.0;
    high = 2.0;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (UNITS * unit_charge(middle) + line_charge(middle) - share_charge(middle) > held)
        high = middle;
      else
        low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // threshold DAC note: tap k at k/64 of vref_i, tap 0 at VSS
  function automatic real tap(input logic [5:0] code);
    return code * VREF_I / 64.0;
  endfunction

  // the rows written in this cycle already count in it
  always_comb begin
    written = WEN ? (weight & ~WLS) | (WLS & {16{DIN}}) : weight;
    count = 0;
    for (int row = 0; row < UNITS; row++)
      if (written[row] && A[row]) count++;
  end

  // the sequencer's registers change the inputs at the rise itself, and the column's phases
  // take them only after it
  always @(posedge CLK) begin
    #(INPUT_NS);
    weight <= written;
    line <= level(count);
    threshold <= tap(TH);
  end

  // comparator note, trip point OFFSET. A cycle that repeats the line and threshold leaves DOUT as it was.
  always @(line or threshold)
    DOUT <= #(DECISION_NS - INPUT_NS) (line - threshold > OFFSET);

endmodule
