// ----------------------------------------------------------------------------
// lyntap.va  behavioural model of the Lyntap signal path
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Smooth corners keep the Jacobian continuous for the simulator.
`define SMOOTH_MAX(a, b, e) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (e) * (e))))
`define SMOOTH_MIN(a, b, e) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (e) * (e))))

// ln(1 + e^a) without the overflow of e^a, because limexp turns linear far
// below the line overdrives that a narrow diode reaches.
`define SOFT_PLUS(a) (0.5 * ((a) + abs(a)) + ln(1.0 + exp(-abs(a))))

module lyntap_buffer(in, out, pad, vss);
    inout in, out, pad, vss;
    electrical in, out, pad, vss;
    electrical bus, out1, comp, rise, fall, mirror, sense;

    // ========================================================================
    // Parameters
    // ========================================================================

    // channel switch
    parameter real ron       = 2.0e3      from (0:inf);
    parameter real cbus      = 0.1e-12    from [0:inf);

    // first stage, in units of its output current
    parameter real vos       = 0.0;
    parameter real i1b       = 0.8e-6     from (0:inf);
    parameter real vlin      = 0.07       from (0:inf);
    parameter real k         = 0.75       from [0:1);
    parameter real xdz       = 0.1        from [0:1);
    parameter real i1lim     = 3.2e-6     from (0:inf);
    parameter real g1        = 1.0e-9     from (0:inf);
    parameter real c1        = 0.2e-12    from [0:inf);
    parameter real tm        = 20e-9      from [0:inf);
    parameter real tau_rise  = 0.2e-6     from (0:inf);
    parameter real tau_fall  = 0.2e-6     from (0:inf);
    parameter real standing  = 0.02       from (0:1];
    parameter real knee      = 1.0        from (0:inf);
    parameter real tau_sense = 50e-9      from (0:inf);

    // compensation
    parameter real cc        = 6.5e-12    from (0:inf);
    parameter real rz        = 6.0e3      from [0:inf);

    // second stage
    parameter real i7        = 8.0e-6     from (0:inf);
    parameter real v1q       = 0.35;
    parameter real vt6       = 0.04       from (0:inf);
    parameter real isink     = 200e-6     from (0:inf);
    parameter real g2        = 1.0e-7     from [0:inf);
    parameter real vref      = 0.4;
    parameter real m2        = 2.0        from [0:inf);
    parameter real imob_lim  = 20e-6      from (0:inf);
    parameter real vdd       = 1.2        from (0:inf);

    // isolation resistor
    parameter real riso      = 1.5e3      from (0:inf);

    real vd, x, j, drive, i1, rest, idle, spec, vidle, lrise, lfall;
    real target_rise, target_fall, rise_push, fall_push, rise_pull, fall_pull;
    real imob, iup, idrv, room_up, room_down;

    analog begin

        // ====================================================================
        // Channel switch
        // ====================================================================

        I(in, bus)   <+ V(in, bus) / ron;
        I(bus, vss)  <+ cbus * ddt(V(bus, vss));

        // ====================================================================
        // First stage with the boosted tail
        // ====================================================================
        // The tail, in output-current units, is the rest current plus the
        // boost of both gate lines above their idle current, capped by the
        // limiter. A line node holds its diode's overdrive in units of n U_T,
        // and the diode follows the EKV form: exponential below knee times
        // i1b, square-law above. The line's charge per n U_T is tau_rise or
        // tau_fall times i1b. The rectifiers see the side difference behind
        // the sense mirrors' lag tau_sense. Beyond the dead zone xdz a line is
        // pushed by k times that difference. Inside it the PMOS source's
        // excess pulls the line back, until the source falls into triode and
        // the line idles at standing times i1b. Currents are in uA.

        vd    = V(bus, out) + vos;
        x     = tanh(vd / vlin);
        rest  = 1e6 * i1b;
        idle  = standing * rest;
        spec  = knee * rest;
        vidle = 2.0 * ln(exp(sqrt(idle / spec)) - 1.0);
        lrise = spec * pow(`SOFT_PLUS(0.5 * V(rise, vss)), 2);
        lfall = spec * pow(`SOFT_PLUS(0.5 * V(fall, vss)), 2);
        j     = i1b + 1e-6 * (lrise + lfall - 2.0 * idle);
        drive = `SMOOTH_MIN(j, i1lim, 0.01 * i1b);
        i1    = drive * x;

        I(sense, vss) <+ tau_sense * ddt(V(sense, vss)) + V(sense, vss) - x;

        target_rise = 1e6 * k * drive * (V(sense, vss) - xdz);
        target_fall = 1e6 * k * drive * (-V(sense, vss) - xdz);
        rise_push   = `SMOOTH_MAX(target_rise, 0.0, 1e-3);
        fall_push   = `SMOOTH_MAX(target_fall, 0.0, 1e-3);
        rise_pull   = `SMOOTH_MAX(-target_rise, 0.0, 1e-3);
        fall_pull   = `SMOOTH_MAX(-target_fall, 0.0, 1e-3);

        I(rise, vss) <+ tau_rise * rest * ddt(V(rise, vss)) + lrise
                        - rise_push + rise_pull * (1.0 - limexp(vidle - V(rise, vss)));
        I(fall, vss) <+ tau_fall * rest * ddt(V(fall, vss)) + lfall
                        - fall_push + fall_pull * (1.0 - limexp(vidle - V(fall, vss)));

        // The load mirror's pole delays the output current by tm. Its node
        // holds the current in uA.
        I(mirror, vss) <+ tm * ddt(V(mirror, vss)) + V(mirror, vss) - 1e6 * i1;

        // Output current with the stage's own conductance and node capacitance;
        // the mirror cannot pull out1 past either rail.
        I(out1, vss) <+ 1e-6 * V(mirror, vss) + g1 * (V(out1, vss) - v1q) + c1 * ddt(V(out1, vss));
        I(out1, vss) <+ 1e-12 * (limexp((V(out1, vss) - vdd) / 0.02) - limexp(-V(out1, vss) / 0.02));

        // ====================================================================
        // Miller compensation
        // ====================================================================

        I(out1, comp) <+ cc * ddt(V(out1, comp));
        I(comp, out)  <+ V(comp, out) / rz;

        // ====================================================================
        // Second stage with its share of the boost
        // ====================================================================
        // The load sources i7, and the rise line adds m2 times its boost
        // through a limiter of its own. The driver is exponential around its
        // rest level v1q and saturates at isink. i7 and v1q hold with out at
        // vref, and g2 is the stage's conductance about that level.

        imob      = `SMOOTH_MIN(m2 * 1e-6 * (lrise - idle), imob_lim, 0.01 * imob_lim);
        iup       = i7 + imob;
        room_up   = 1.0 - limexp(-(vdd - V(out, vss)) / 0.05);
        idrv      = i7 * limexp((V(out1, vss) - v1q) / vt6);
        idrv      = idrv * isink / (idrv + isink);
        room_down = 1.0 - limexp(-V(out, vss) / 0.05);

        I(vss, out) <+ iup * room_up;
        I(out, vss) <+ idrv * room_down + g2 * (V(out, vss) - vref);

        // ====================================================================
        // Isolation resistor
        // ====================================================================

        I(out, pad) <+ V(out, pad) / riso;
    end
endmodule
