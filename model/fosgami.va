`include "disciplines.vams"
`include "constants.vams"

module fosgami(vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, lp, bias_ok,
               isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, tg, td);
    inout vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, lp, bias_ok;
    inout isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, tg, td;
    electrical vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, lp, bias_ok;
    electrical isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, tg, td;
    electrical core, delay, mode;

    // unit at 27 c and its temperature terms
    parameter real specific = 1e-6;
    parameter real specific_t1 = 0;
    parameter real specific_t2 = 0;
    parameter real threshold = 0.56;
    parameter real threshold_t1 = 0;
    parameter real threshold_t2 = 0;
    parameter real body = 1.0;
    parameter real body_t1 = 0;
    parameter real body_t2 = 0;
    parameter real surface = 2.0;
    parameter real surface_t1 = 0;
    parameter real surface_t2 = 0;
    parameter real mobility = 0;
    parameter real mobility_t1 = 0;
    parameter real mobility_t2 = 0;
    parameter real dibl = 0;
    parameter real dibl_t1 = 0;
    parameter real dibl_t2 = 0;
    parameter real length = 0.05;
    parameter real length_t1 = 0;
    parameter real length_t2 = 0;

    // core
    parameter real mirror = 4;
    parameter real drain = 0.31;
    parameter real drain_t1 = 0;
    parameter real drain_t2 = 0;
    parameter integer bisections = 60 from [20:200];
    parameter real lag = 45e-9 from (0:inf);

    // ladder
    parameter real base = 6350;
    parameter real step = 0.0218;
    parameter real power = 1;
    parameter real tc1 = 170e-6;
    parameter real tc2 = 0.4e-6;
    parameter real switch = 14;
    parameter real switch_tc1 = 0;
    parameter real switch_tc2 = 0;
    parameter real bypass = 0;
    parameter real bypass_tc1 = 0;
    parameter real bypass_tc2 = 0;
    parameter real difference = 0;
    parameter real difference_t1 = 0;
    parameter real difference_t2 = 0;

    // mode block
    parameter real mode_delay = 150e-9 from (0:inf);

    // pins and outputs
    parameter real isolation = 100e3;
    parameter real output_ratio = 0.5;
    parameter real output_slope = 0.005;
    parameter real compliance = 0.1;
    parameter real supply_min = 1.2;

    // ready detector
    parameter real ready_threshold = 2.4e-6;
    parameter real charge = 1.25e-6;
    parameter real capacitance = 2.2e-12;
    parameter real trip = 0.55;
    parameter real flag_resistance = 1e3;

    real shift, ut, vth, a_specific, a_threshold, a_body, a_surface, a_mobility, a_dibl, a_length, a_drain;
    real supply, enable, code, low_power, pulse, rs, low, high, middle, current, gate, excess, lagged, vbn;
    real ready, level, replica;
    integer index;

    analog function real quadratic;
        input value, first, second, shift;
        real value, first, second, shift;
        quadratic = value + first * shift + second * shift * shift;
    endfunction

    analog function real drain_factor;
        input vds, length, ut;
        real vds, length, ut;
        drain_factor = (1 + length * vds) * (1 - exp(-max(vds, -0.1) / ut));
    endfunction

    // unit current with the bulk at vss
    analog function real unit_current;
        input gate, source, drain, specific, threshold, body, surface, mobility, dibl, length, ut;
        real gate, source, drain, specific, threshold, body, surface, mobility, dibl, length, ut;
        real vds, radical, pinch, overdrive, logarithm, level;
        integer step;
        begin
            vds = drain - source;
            radical = sqrt(max(body * body / 4 + gate - threshold + dibl * vds + body * sqrt(surface) + surface, 1e-12));
            pinch = (radical - body / 2) * (radical - body / 2) - surface;

            // inversion charge from 2 q + ln q = (vp - vs) / ut, by newton on ln q
            // the start is near the root in every region, so no step overflows while a floating td swings far
            overdrive = min((pinch - source) / ut, 1e4);
            if (overdrive < -20)
                logarithm = overdrive;
            else if (overdrive > 20)
                logarithm = ln(overdrive / 2);
            else
                logarithm = ln(ln(1 + exp(overdrive / 2)));
            for (step = 0; step < 12; step = step + 1)
                logarithm = logarithm - (2 * exp(logarithm) + logarithm - overdrive) / (2 * exp(logarithm) + 1);
            level = exp(logarithm);
            unit_current = specific * (level * level + level) / max(1 + mobility * 2 * ut * level, 0.2) * drain_factor(vds, length, ut);
        end
    endfunction

    // gate voltage at which one unit carries the current, in closed form
    analog function real unit_gate;
        input current, source, drain, specific, threshold, body, surface, mobility, dibl, length, ut;
        real current, source, drain, specific, threshold, body, surface, mobility, dibl, length, ut;
        real vds, scale, linear, level, pinch;
        begin
            vds = drain - source;
            scale = specific * drain_factor(vds, length, ut);
            linear = scale - current * mobility * 2 * ut;
            level = 2 * current / (linear + sqrt(linear * linear + 4 * scale * current));
            pinch = source + ut * (2 * level + ln(level));
            unit_gate = threshold - dibl * vds + pinch + body * (sqrt(max(pinch + surface, 0)) - sqrt(surface));
        end
    endfunction

    analog begin
        shift = $temperature - 300.15;
        ut = `P_K * $temperature / `P_Q;
        a_specific = quadratic(specific, specific_t1, specific_t2, shift);
        a_threshold = quadratic(threshold, threshold_t1, threshold_t2, shift);
        a_body = quadratic(body, body_t1, body_t2, shift);
        a_surface = quadratic(surface, surface_t1, surface_t2, shift);
        a_mobility = quadratic(mobility, mobility_t1, mobility_t2, shift);
        a_dibl = quadratic(dibl, dibl_t1, dibl_t2, shift);
        a_length = quadratic(length, length_t1, length_t2, shift);
        a_drain = quadratic(drain, drain_t1, drain_t2, shift);

        // trim code and rs
        supply = V(vdd, vss);
        code = 0;
        code = code + 1 * 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / 0.05));
        code = code + 2 * 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / 0.05));
        code = code + 4 * 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / 0.05));
        code = code + 8 * 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / 0.05));
        code = code + 16 * 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / 0.05));
        rs = base * pow(1 + code * step, power) * (1 + tc1 * shift + tc2 * shift * shift)
           + 5 * switch * (1 + switch_tc1 * shift + switch_tc2 * shift * shift)
           + bypass * (1 + bypass_tc1 * shift + bypass_tc2 * shift * shift);

        // lp puts ladder b in series and opens the bypass switch
        low_power = 0.5 * (1 + tanh((V(lp, vss) - supply / 2) / 0.05));
        rs = rs + low_power * (rs + difference + difference_t1 * shift + difference_t2 * shift * shift);

        // beta multiplier, m1 : m2 = 1 : mirror
        // the bisection starts above the solution, so the zero-current state is never taken
        high = 2 * a_drain / rs;
        low = 0;
        for (index = 0; index < bisections; index = index + 1) begin
            middle = 0.5 * (low + high);
            gate = unit_gate(middle, 0, a_drain, a_specific, a_threshold, a_body, a_surface, a_mobility, a_dibl, a_length, ut);
            excess = mirror * unit_current(gate, middle * rs, a_drain, a_specific, a_threshold, a_body, a_surface,
                                           a_mobility, a_dibl, a_length, ut) - middle;
            if (excess > 0)
                low = middle;
            else
                high = middle;
        end
        current = 0.5 * (low + high);

        // an lp edge is a power-down pulse while a lagged copy of lp is still on the other side
        I(mode, vss) <+ V(mode, vss) - low_power;
        I(mode, vss) <+ ddt(mode_delay * V(mode, vss));
        pulse = 0.5 * (1 + tanh((abs(low_power - V(mode, vss)) - 0.5) / 0.05));

        // power-down and supply
        enable = 0.5 * (1 - tanh((V(pd, vss) - supply / 2) / 0.05)) * 0.5 * (1 + tanh((supply - supply_min) / 0.1)) * (1 - pulse);

        // core current lag, in units of 10 ua
        I(core, vss) <+ V(core, vss) - enable * current / 10e-6;
        I(core, vss) <+ ddt(lag * V(core, vss));
        lagged = max(V(core, vss), 0) * 10e-6;

        // replica and isolation resistor
        vbn = unit_gate(lagged + 1e-12, 0, a_drain, a_specific, a_threshold, a_body, a_surface, a_mobility, a_dibl, a_length, ut);
        I(tg, vss) <+ (V(tg, vss) - vbn) / isolation;
        replica = unit_current(V(tg, vss), 0, V(td, vss), a_specific, a_threshold, a_body, a_surface, a_mobility, a_dibl, a_length, ut);
        I(td, vss) <+ replica;

        // outputs
        I(vdd, isrc0) <+ output_ratio * lagged * (1 + output_slope * V(vdd, isrc0)) * tanh(max(V(vdd, isrc0), 0) / compliance);
        I(vdd, isrc1) <+ output_ratio * lagged * (1 + output_slope * V(vdd, isrc1)) * tanh(max(V(vdd, isrc1), 0) / compliance);
        I(vdd, isrc2) <+ output_ratio * lagged * (1 + output_slope * V(vdd, isrc2)) * tanh(max(V(vdd, isrc2), 0) / compliance);
        I(vdd, isrc3) <+ output_ratio * lagged * (1 + output_slope * V(vdd, isrc3)) * tanh(max(V(vdd, isrc3), 0) / compliance);
        I(isnk0, vss) <+ output_ratio * lagged * (1 + output_slope * V(isnk0, vss)) * tanh(max(V(isnk0, vss), 0) / compliance);
        I(isnk1, vss) <+ output_ratio * lagged * (1 + output_slope * V(isnk1, vss)) * tanh(max(V(isnk1, vss), 0) / compliance);

        // ready detector: threshold, then a delay capacitor charged by a constant current
        ready = enable * 0.5 * (1 + tanh((lagged - ready_threshold) / (0.1 * ready_threshold)));
        I(delay, vss) <+ ddt(capacitance * V(delay, vss));
        I(delay, vss) <+ -charge * ready * tanh(max(supply - V(delay, vss), 0) / 0.05);
        I(delay, vss) <+ (1 - ready) * V(delay, vss) * 1e-4;
        // a small leak keeps the node defined at dc once the charge current has brought it to the supply
        I(delay, vss) <+ 1e-9 * V(delay, vss);
        level = enable * supply * 0.5 * (1 + tanh((V(delay, vss) - trip * supply) / 0.02));
        I(bias_ok, vss) <+ (V(bias_ok, vss) - level) / flag_resistance;
    end
endmodule
