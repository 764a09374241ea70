// SLAB channel, behavioural: OUT = REF + gain (INP - INN + vos(code) + noise) through one pole
`include "constants.vams"
`include "disciplines.vams"

module slab(VDD, VSS, INP, INN, REF, OUT, B0, B1, B2, B3, B4, B5);
    inout VDD, VSS, INP, INN, REF, OUT, B0, B1, B2, B3, B4, B5;
    electrical VDD, VSS, INP, INN, REF, OUT, B0, B1, B2, B3, B4, B5;
    electrical noise_node, pole1;

    // DC gain (V/V) and closed-loop pole (Hz)
    parameter real gain = 20.0 from (0:inf);
    parameter real fpole1 = 300e3 from (0:inf);

    // input-referred offset (V) at mid code and per code
    parameter real vos_mid = 0.0;
    parameter real vos_step = -0.32e-3;

    // input-referred noise, en_white^2 (1 + (flicker_corner/f)^flicker_exponent) in V^2/Hz
    parameter real en_white = 50e-9 from [0:inf);
    parameter real flicker_corner = 1e3 from [0:inf);
    parameter real flicker_exponent = 1.0 from (0:inf);

    // width of the logic threshold of the code bits (V)
    parameter real bit_width = 0.02 from (0:inf);

    real threshold, code, vos, target;

    analog function real bit_level;
        input volts, threshold, width;
        real volts, threshold, width;
        bit_level = 0.5*(1.0 + tanh((volts - threshold)/width));
    endfunction

    analog begin
        // code from the bit pins, each against half the supply
        threshold = 0.5*V(VDD, VSS);
        code = bit_level(V(B0, VSS), threshold, bit_width)
             + 2.0*bit_level(V(B1, VSS), threshold, bit_width)
             + 4.0*bit_level(V(B2, VSS), threshold, bit_width)
             + 8.0*bit_level(V(B3, VSS), threshold, bit_width)
             + 16.0*bit_level(V(B4, VSS), threshold, bit_width)
             + 32.0*bit_level(V(B5, VSS), threshold, bit_width);

        // offset, a straight line in code
        vos = vos_mid + vos_step*(code - 32.0);

        // input noise as a voltage across 1 Ohm
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(en_white*en_white, "white");
        I(noise_node) <+ flicker_noise(en_white*en_white*pow(flicker_corner, flicker_exponent), flicker_exponent, "flicker");

        // gain and pole, as 1 Ohm and 1/(2 pi fpole1) F
        target = gain*(V(INP, INN) + vos + V(noise_node));
        I(pole1) <+ V(pole1) - target;
        I(pole1) <+ ddt(V(pole1))/(`M_TWO_PI*fpole1);

        V(OUT, REF) <+ V(pole1);
    end
endmodule
