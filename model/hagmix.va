// hagmix: behavioural model of the 77 GHz down-conversion mixer
//
//   G(f_if) = (2/pi) k eta RL A H_if(f_if)
//
// k is the differential RF current into the quad over the current into the matched input,
// eta the quad's switching efficiency, RL A H_if the IF transimpedance from the quad collectors
// to the 100 ohm load with one pole. Continuous time only, so it runs in ac and transient.
//
// Up to the mixer's 1 dB point the gain is bent in if_buffer. Its followers can pull the load
// no harder than their sinks' current, and its if-node sources hold back a rising if node as
// they run out of headroom to vcc. The rf stage's current limit bends the curve further up.
// Each limit is a knee x / (1 + |x / L|^n)^(1/n), linear below L, flat at L and sharper as n
// grows.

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

    // rf stage: the differential current stops near isat
    parameter real k = 0.7 from (0:inf);
    parameter real isat = 5e-3 from (0:inf);
    parameter real nrf = 2 from [1:inf);
    parameter real ratio_db = 0;
    parameter real ratio_deg = 0;
    parameter real frf = 77.5e9 from (0:inf);

    // quad
    parameter real eta = 0.9 from (0:inf);
    parameter real vsw = 0.01 from (0:inf);

    // if path: transimpedance RL A and its pole
    parameter real zif = 500 from (0:inf);
    parameter real fif = 2e9 from (0:inf);
    // follower gain A
    parameter real afol = 0.85 from (0:inf);
    // if-node sources: a rising if node stops near vtop above its level
    parameter real vtop = 0.5 from (0:inf);
    parameter real ntop = 2 from [1:inf);
    // follower sinks: the load current stops near isink, in the load the fit used
    parameter real isink = 4e-3 from (0:inf);
    parameter real nsink = 4 from [1:inf);
    parameter real rload = 100 from (0:inf);

    real iin, id, ratio, phase, wa, wb, norm, ia, ib, iq, sw, vif, vnode, iload;

    // x / (1 + |x / limit|^n)^(1/n), taken as x near zero, where pow() has no usable
    // derivative and the knee's slope is 1 for n >= 1
    analog function real knee;
        input x, limit, n;
        real x, limit, n, u;
        begin
            u = abs(x / limit);
            if (u > 1e-12)
                knee = x / pow(1 + pow(u, n), 1 / n);
            else
                knee = x;
        end
    endfunction

    analog begin
        // rf port, matched
        iin = V(rf_in, vss) / rin;
        I(rf_in, vss) <+ iin;

        // differential rf current of the rf stage, saturating at isat
        id = knee(k * iin, isat, nrf);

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

        // if transimpedance with its pole; V(if_node) is the output of a linear if path, so
        // the if nodes swing V(if_node) / afol
        I(if_node, vss) <+ V(if_node, vss) / zif + ddt(V(if_node, vss)) / (2 * `M_PI * fif * zif) - iq;
        vif = V(if_node, vss) / afol;

        // if-node sources: the rising node is held back as its source leaves saturation,
        // while the falling node moves freely
        vnode = vif / 2 + knee(vif / 2, vtop, ntop);

        // followers: the load current is held to the sink current
        iload = knee(afol * vnode / rload, isink, nsink);
        V(out_p, vss) <+ vcm + rload * iload / 2;
        V(out_n, vss) <+ vcm - rload * iload / 2;

        I(vcc, vss) <+ idd;
    end
endmodule
