`include "constants.vams"
`include "disciplines.vams"

module rapmix(rf, lo_p, lo_n, if_p, if_n, gnd);
    inout rf, lo_p, lo_n, if_p, if_n, gnd;
    electrical rf, lo_p, lo_n, if_p, if_n, gnd;

    // internal states, each scaled to volts
    electrical stage, source, filter, slope, drive_p, drive_n;

    // input match
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // lo port and commutation
    parameter real rlo = 100 from (0:inf);
    parameter real clo = 0 from [0:inf);
    parameter real klo = 1 from (0:inf);
    parameter real vsw = 0.1 from (0:inf);

    // rf to if transfer
    parameter real gm = 0.02 from (0:inf);
    parameter real a3 = 0;
    parameter real fin = 1e11 from (0:inf);
    parameter real kcs = 1 from (0:inf);
    parameter real fcs = 1e11 from (0:inf);

    // if amplifier
    parameter real rt = 300 from (0:inf);
    parameter real fif = 3e8 from (0:inf);
    parameter real qif = 0.7 from (0:inf);
    parameter real vsat = 1 from (0:inf);
    parameter real rout = 10 from (0:inf);
    parameter real vcm = 0.9;

    real vin, stage_in, steering, current, linear, swing;

    analog begin
        vin = V(rf, gnd);
        I(rf, gnd) <+ vin / rin + cin * ddt(vin);
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / rlo + clo * ddt(V(lo_p, lo_n));

        // input stage with its cubic term and pole
        // a compressive cubic is held as tanh of the same third-order term, because the bare
        // polynomial turns over above about -8 dBm and would fold the power sweep back
        if (a3 < 0)
            stage_in = tanh(vin * sqrt(-3 * a3)) / sqrt(-3 * a3);
        else
            stage_in = vin + a3 * vin * vin * vin;
        I(stage, gnd) <+ V(stage, gnd) - stage_in;
        I(stage, gnd) <+ ddt(V(stage, gnd)) / (`M_TWO_PI * fin);

        // quad common source, the switches' share of the stage current against the node's capacitance
        I(source, gnd) <+ V(source, gnd) - kcs * V(stage, gnd);
        I(source, gnd) <+ ddt(V(source, gnd)) / (`M_TWO_PI * fcs);

        // commutation by the lo at the gates
        steering = tanh(klo * V(lo_p, lo_n) / vsw);
        current = gm * V(source, gnd) * steering;

        // if amplifier, two poles: y'' / w^2 + y' / (w q) + y = rt i
        I(filter, gnd) <+ ddt(V(filter, gnd)) / (`M_TWO_PI * fif) - V(slope, gnd);
        I(slope, gnd) <+ ddt(V(slope, gnd)) / (`M_TWO_PI * fif) + V(slope, gnd) / qif + V(filter, gnd) - rt * current;

        // output swing and thevenin source
        linear = V(filter, gnd);
        swing = vsat * tanh(linear / vsat);
        V(drive_p, gnd) <+ vcm + swing / 2;
        V(drive_n, gnd) <+ vcm - swing / 2;
        I(drive_p, if_p) <+ V(drive_p, if_p) / (rout / 2);
        I(drive_n, if_n) <+ V(drive_n, if_n) / (rout / 2);
    end
endmodule
