// behavioural model of the thuvex down-conversion mixer
// tcl/model.tcl fits every parameter but idd, riref, vsel, istandby and rpin, which keep their defaults

`include "constants.vams"
`include "disciplines.vams"

module thuvex(rf, lo, ifp, ifn, hilin, enable, iref, vdd, vss);
    inout rf, lo, ifp, ifn, hilin, enable, iref, vdd, vss;
    electrical rf, lo, ifp, ifn, hilin, enable, iref, vdd, vss;
    electrical drain;

    // rf input, shunt resistance and capacitance at the pin
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // transconductance, i = g1*v + g3*v^3 up to its peak, per range
    parameter real g1_hg = 20e-3 from (0:inf);
    parameter real g3_hg = -0.1 from (-inf:inf);
    parameter real g1_hl = 6e-3 from (0:inf);
    parameter real g3_hl = -5e-3 from (-inf:inf);
    parameter real itail_hg = 1e-3 from [0:inf);
    parameter real itail_hl = 1e-3 from [0:inf);

    // lo input and switching, s = tanh(v(lo)/vlo), per range
    parameter real rlo = 50 from (0:inf);
    parameter real clo = 0 from [0:inf);
    parameter real vlo_hg = 0.05 from (0:inf);
    parameter real vlo_hl = 0.05 from (0:inf);

    // differential switch-drain load and its IF pole
    parameter real rload = 4e3 from (0:inf);
    parameter real cload = 0.2e-12 from [0:inf);

    // followers, open-circuit differential gain with the LO on and common mode, per range
    parameter real av_hg = 0.8 from (0:inf);
    parameter real av_hl = 0.8 from (0:inf);
    parameter real vocm_hg = 0.4;
    parameter real vocm_hl = 0.4;
    parameter real rout = 100 from (0:inf);

    // supply and reference, typical values at tt
    parameter real idd = 5.9e-3 from [0:inf);
    parameter real riref = 15.6e3 from (0:inf);

    // range pin threshold and width
    parameter real vsel = 0.05 from (0:inf);

    // power-down: supply current and the iref pin's hold-down
    parameter real istandby = 76e-9 from [0:inf);
    parameter real rpin = 1e3 from (0:inf);

    real sel, en, v, i_hg, i_hl, igm, s, av, vocm;

    analog function real cubic;
        input x, g1, g3;
        real x, g1, g3, peak, clipped;
        begin
            // hold the cubic at its peak so that it never folds back
            if (g3 < 0)
                peak = sqrt(-g1 / (3 * g3));
            else
                peak = 1e3;
            clipped = min(max(x, -peak), peak);
            cubic = g1 * clipped + g3 * clipped * clipped * clipped;
        end
    endfunction

    analog begin
        sel = 0.5 * (1 + tanh((V(hilin, vss) - 0.5 * V(vdd, vss)) / vsel));
        en = 0.5 * (1 + tanh((V(enable, vss) - 0.5 * V(vdd, vss)) / vsel));

        // input terminations
        I(rf, vss) <+ V(rf, vss) / rin + ddt(cin * V(rf, vss));
        I(lo, vss) <+ V(lo, vss) / rlo + ddt(clo * V(lo, vss));

        // transconductor
        v = V(rf, vss);
        i_hg = itail_hg + cubic(v, g1_hg, g3_hg);
        i_hl = itail_hl + cubic(v, g1_hl, g3_hl);
        igm = en * ((1 - sel) * i_hg + sel * i_hl);

        // switching pair into the loads
        s = en * ((1 - sel) * tanh(V(lo, vss) / vlo_hg) + sel * tanh(V(lo, vss) / vlo_hl));
        I(drain, vss) <+ V(drain, vss) / rload + ddt(cload * V(drain, vss)) - igm * s;

        // followers, open in power-down so that the outputs follow their load
        av = (1 - sel) * av_hg + sel * av_hl;
        vocm = (1 - sel) * vocm_hg + sel * vocm_hl;
        I(ifp, vss) <+ en * (V(ifp, vss) - vocm - 0.5 * av * V(drain, vss)) / rout;
        I(ifn, vss) <+ en * (V(ifn, vss) - vocm + 0.5 * av * V(drain, vss)) / rout;

        I(vdd, vss) <+ en * idd + (1 - en) * istandby;
        I(vdd, iref) <+ en * V(vdd, iref) / riref;
        I(iref, vss) <+ (1 - en) * V(iref, vss) / rpin;
    end
endmodule
