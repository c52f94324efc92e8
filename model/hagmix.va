// hagmix: behavioural model of the 77 GHz down-conversion mixer
//
//   G(f_if) = (2/pi) k eta RL A H_if(f_if)
//
// k is the differential RF current into the quad over the current into the matched input,
// compressing as isat tanh(k i / isat); eta is the quad's switching efficiency; RL A H_if is
// the IF transimpedance from the quad collectors to the 100 ohm load, one pole; the IF
// followers limit the output swing at vlim. Continuous time only, so it runs in ac and
// transient.

`include "constants.vams"
`include "disciplines.vams"

module hagmix(rf_in, lo_in, out_p, out_n, vcc, vss);
    inout rf_in, lo_in, out_p, out_n, vcc, vss;
    electrical rf_in, lo_in, out_p, out_n, vcc, vss;
    electrical if_node;

    // ports
    parameter real rin = 50 from (0:inf);
    parameter real rlo = 50 from (0:inf);
    parameter real idd = 0 from [0:inf);
    parameter real vcm = 1.6;

    // rf stage
    parameter real k = 0.7 from (0:inf);
    parameter real isat = 1e-3 from (0:inf);
    parameter real ratio_db = 0;
    parameter real ratio_deg = 0;
    parameter real frf = 77.5e9 from (0:inf);

    // quad
    parameter real eta = 0.9 from (0:inf);
    parameter real vsw = 0.01 from (0:inf);

    // if path
    parameter real zif = 500 from (0:inf);
    parameter real fif = 2e9 from (0:inf);
    parameter real vlim = 1 from (0:inf);

    real iin, id, ratio, phase, wa, wb, norm, ia, ib, iq, sw, vd;

    analog begin
        // rf port, matched
        iin = V(rf_in, vss) / rin;
        I(rf_in, vss) <+ iin;

        // differential rf current with its compression
        id = isat * tanh(k * iin / isat);

        // branch ratio a over b: the amplitude ratio split between the branches, and half
        // the phase each way, by a quadrature term at the rf frequency; norm keeps |ia - ib| = id
        ratio = pow(10, ratio_db / 20);
        phase = ratio_deg * `M_PI / 180;
        wa = ratio / (1 + ratio);
        wb = 1 / (1 + ratio);
        norm = sqrt(wa * wa + wb * wb + 2 * wa * wb * cos(phase));
        ia = wa / norm * (cos(phase / 2) * id + sin(phase / 2) * ddt(id) / (2 * `M_PI * frf));
        ib = -wb / norm * (cos(phase / 2) * id - sin(phase / 2) * ddt(id) / (2 * `M_PI * frf));

        // quad: the lo steers ia - ib between the if nodes
        I(lo_in, vss) <+ V(lo_in, vss) / rlo;
        sw = tanh(V(lo_in, vss) / vsw);
        iq = eta * (ia - ib) * sw;

        // if transimpedance with its pole
        I(if_node, vss) <+ V(if_node, vss) / zif + ddt(V(if_node, vss)) / (2 * `M_PI * fif * zif) - iq;

        // follower output limit
        vd = vlim * tanh(V(if_node, vss) / vlim);
        V(out_p, vss) <+ vcm + vd / 2;
        V(out_n, vss) <+ vcm - vd / 2;

        I(vcc, vss) <+ idd;
    end
endmodule
