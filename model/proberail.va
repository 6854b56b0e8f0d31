`include "constants.vams"
`include "disciplines.vams"

module proberail_chain(TAP, REF, OUTT, OUTR, VDD, VSS, MUX, D5, D4, D3, D2, D1, D0);
  inout TAP, REF, OUTT, OUTR, VDD, VSS, MUX, D5, D4, D3, D2, D1, D0;
  electrical TAP, REF, OUTT, OUTR, VDD, VSS, MUX, D5, D4, D3, D2, D1, D0;
  electrical input_node, sense_node, output_node;

  // FIT AT TT
  // From the block runs of the model bench at tt, signoff sim
  // signoff/proberail.toml model --corner tt, with the drawn blocks extracted.
  parameter real gain = 0.506255 from (0:inf);                // V/V, differential, pad mode, into the pad loads
  parameter real gain_mux = 0.522252 from (0:inf);            // V/V, mux mode, into the mux's input
  parameter real sense_pole = 2.8119e9 from (0:inf);          // Hz, S1 and S2
  parameter real output_pole = 29.6076e9 from (0:inf);        // Hz, pad mode
  parameter real output_pole_mux = 39.8811e9 from (0:inf);    // Hz
  parameter real input_offset = 0.405198e-3;                  // V, at code 32
  parameter real step = 0.811142e-3;                          // V per code, referred to the input
  parameter real noise_white = 4.24185e-9 from [0:inf);       // V/sqrt(Hz), referred to the input
  parameter real noise_corner = 22.3312e6 from [0:inf);       // Hz, where flicker equals white
  parameter real compression_scale = 0.581229 from (0:inf);   // V, Vs of the tanh
  parameter real even_order = -0.230835;                      // b of the tanh
  parameter real level = 0.151927;                            // V, each output into its pad load
  parameter real level_mux = 0.155599;                        // V, each output into the mux's input
  parameter real rout = 29.6227 from (0:inf);                 // ohm, pad mode
  parameter real rout_mux = 19.5405 from (0:inf);             // ohm, termination included
  parameter real supply_current = 2.54585e-3 from [0:inf);    // A, without the pad currents
  parameter real supply_current_mux = 8.79525e-3 from [0:inf);// A, termination included

  // FIXED
  parameter real rload = 50 from (0:inf);                     // ohm, the probe that level and gain are taken into
  parameter real rload_mux = 1e6 from (0:inf);                // ohm, the pad open
  parameter real logic_width = 0.02 from (0:inf);             // V, smoothing of the logic inputs

  real bit5, bit4, bit3, bit2, bit1, bit0, code, mode;
  real stage_gain, stage_level, stage_rout, stage_pole, stage_load, stage_current;
  real input_diff, compressed, open_circuit, open_diff;

  analog begin
    // TRIM CODE AND MODE
    // Each logic input turns on over a few tens of mV around half the supply,
    // so a change is continuous.
    bit5 = 0.5*(1 + tanh((V(D5, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit4 = 0.5*(1 + tanh((V(D4, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit3 = 0.5*(1 + tanh((V(D3, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit2 = 0.5*(1 + tanh((V(D2, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit1 = 0.5*(1 + tanh((V(D1, VSS) - 0.5*V(VDD, VSS))/logic_width));
    bit0 = 0.5*(1 + tanh((V(D0, VSS) - 0.5*V(VDD, VSS))/logic_width));
    code = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0;
    mode = 0.5*(1 + tanh((V(MUX, VSS) - 0.5*V(VDD, VSS))/logic_width));

    // OUTPUT STAGE BY MODE
    stage_gain = gain + mode*(gain_mux - gain);
    stage_level = level + mode*(level_mux - level);
    stage_rout = rout + mode*(rout_mux - rout);
    stage_pole = output_pole + mode*(output_pole_mux - output_pole);
    stage_load = rload + mode*(rload_mux - rload);
    stage_current = supply_current + mode*(supply_current_mux - supply_current);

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

    // SENSE PAIR
    I(sense_node) <+ V(sense_node) - compressed;
    I(sense_node) <+ ddt(V(sense_node))/(2*`M_PI*sense_pole);

    // OUTPUT BUFFERS
    // Level and gain are those into the mode's load, so the open-circuit
    // source is raised by the divider. The load current is drawn from VDD, as
    // the NMOS followers do.
    I(output_node) <+ V(output_node) - V(sense_node);
    I(output_node) <+ ddt(V(output_node))/(2*`M_PI*stage_pole);
    open_circuit = stage_level*(stage_rout + stage_load)/stage_load;
    open_diff = stage_gain*V(output_node)*(stage_rout + stage_load)/stage_load;
    I(VDD, OUTT) <+ (open_circuit + 0.5*open_diff - V(OUTT, VSS))/stage_rout;
    I(VDD, OUTR) <+ (open_circuit - 0.5*open_diff - V(OUTR, VSS))/stage_rout;
    I(VDD, VSS) <+ stage_current;
  end
endmodule

module proberail_comparator(INP, INN, OUT, VDD, VSS);
  inout INP, INN, OUT, VDD, VSS;
  electrical INP, INN, OUT, VDD, VSS;

  // Comparator bench at tt with matched devices, signoff sim
  // signoff/proberail.toml comparator --corner tt --samples 0, which reads
  // 0 mV on its 0.2 mV staircase.
  parameter real offset = 0.0;                                // V, input referred
  parameter real sharpness = 10000 from (0:inf);              // 1/V, the slope at the trip point is half VDD times this

  // Newton starts from all nodes at 0 V, so nothing here divides by the supply.
  analog begin
    V(OUT, VSS) <+ 0.5*V(VDD, VSS)*(1 + tanh(sharpness*(V(INP, INN) - offset)));
  end
endmodule
