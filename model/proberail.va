`include "constants.vams"
`include "disciplines.vams"

module proberail_chain(TAP, REF, OUTT, OUTR, VDD, VSS, D5, D4, D3, D2, D1, D0);
  inout TAP, REF, OUTT, OUTR, VDD, VSS, D5, D4, D3, D2, D1, D0;
  electrical TAP, REF, OUTT, OUTR, VDD, VSS, D5, D4, D3, D2, D1, D0;
  electrical input_node, pole1_node, pole2_node;

  // FIT AT TT
  // From the model bench at tt, signoff sim signoff/proberail.toml model
  // --corner tt, with the drawn blocks extracted.
  parameter real gain = 0.522537 from (0:inf);              // differential, into the pad loads, V/V
  parameter real fp1 = 2.78587e9 from (0:inf);              // Hz
  parameter real fp2 = 38.8743e9 from (0:inf);              // Hz
  parameter real input_offset = 0.405166e-3;                // V, at code 32
  parameter real step = 0.000810839;                        // V per code, referred to the input
  parameter real noise_white = 4.22688e-9 from [0:inf);     // V/sqrt(Hz), referred to the input
  parameter real noise_corner = 22.485e6 from [0:inf);      // Hz, where flicker equals white
  parameter real compression_scale = 0.616788 from (0:inf); // V, Vs of the tanh
  parameter real even_order = -0.250647;                    // b of the tanh
  parameter real level = 0.155825;                          // V, each output into its pad load
  parameter real rout = 27.1341 from (0:inf);               // ohm
  parameter real supply_current = 2.54586e-3 from [0:inf);  // A, without the pad currents

  // FIXED
  parameter real rload = 50 from (0:inf);                   // ohm, the pad load that level and gain are taken into
  parameter real logic_width = 0.02 from (0:inf);           // V, smoothing of the code inputs

  real bit5, bit4, bit3, bit2, bit1, bit0, code;
  real input_diff, compressed, open_circuit, open_diff;

  analog begin
    // TRIM CODE
    // Each code input turns on over a few tens of mV around half the supply,
    // so a code change is continuous.
    bit5 = 0.5*(1 + tanh((V(D5, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit4 = 0.5*(1 + tanh((V(D4, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit3 = 0.5*(1 + tanh((V(D3, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit2 = 0.5*(1 + tanh((V(D2, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit1 = 0.5*(1 + tanh((V(D1, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit0 = 0.5*(1 + tanh((V(D0, VSS) - 0.5*V(VDD, VSS))/logic_width));
    code = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0;

    // INPUT WITH OFFSET, TRIM AND NOISE
    // A unit conductance to ground turns the noise currents into volts.
    input_diff = V(TAP, REF) + input_offset + (code - 32)*step;
    I(input_node) <+ V(input_node) - input_diff;
    I(input_node) <+ white_noise(noise_white*noise_white, "white");
    I(input_node) <+ flicker_noise(noise_white*noise_white*noise_corner, 1, "flicker");

    // COMPRESSION
    // The scale cosh(b)^2 keeps the small-signal slope at one for any b.
    compressed = compression_scale*cosh(even_order)*cosh(even_order)
                 *(tanh(V(input_node)/compression_scale + even_order) - tanh(even_order));

    // TWO POLES
    I(pole1_node) <+ V(pole1_node) - compressed;
    I(pole1_node) <+ ddt(V(pole1_node))/(2*`M_PI*fp1);
    I(pole2_node) <+ V(pole2_node) - V(pole1_node);
    I(pole2_node) <+ ddt(V(pole2_node))/(2*`M_PI*fp2);

    // OUTPUTS
    // Level and gain are those into the pad loads, so the open-circuit
    // source is raised by the divider. The pad current is drawn from VDD, as
    // the NMOS followers do.
    open_circuit = level*(rout + rload)/rload;
    open_diff = gain*V(pole2_node)*(rout + rload)/rload;
    I(VDD, OUTT) <+ (open_circuit + 0.5*open_diff - V(OUTT, VSS))/rout;
    I(VDD, OUTR) <+ (open_circuit - 0.5*open_diff - V(OUTR, VSS))/rout;
    I(VDD, VSS) <+ supply_current;
  end
endmodule

module proberail_comparator(INP, INN, OUT, VDD, VSS);
  inout INP, INN, OUT, VDD, VSS;
  electrical INP, INN, OUT, VDD, VSS;

  // Comparator bench at tt with matched devices, signoff sim
  // signoff/proberail.toml comparator --corner tt --samples 0, which reads
  // 0 mV on its 0.2 mV staircase.
  parameter real offset = 0.0;                              // V, input referred
  parameter real sharpness = 10000 from (0:inf);            // 1/V, the slope at the trip point is half VDD times this

  // Newton starts from all nodes at 0 V, so nothing here divides by the supply.
  analog begin
    V(OUT, VSS) <+ 0.5*V(VDD, VSS)*(1 + tanh(sharpness*(V(INP, INN) - offset)));
  end
endmodule
