`include "disciplines.vams"
`include "constants.vams"

// Envelope of the Pierce oscillator's XIN swing against the DAC code, with the
// detector reduced to the difference VREP - VDET, against its value at the trip
// amplitude.
// The log of the amplitude is the state, so that growth from a fraction of a
// millivolt is as well conditioned as the settling near the steady amplitude.

module xo_envelope(d0, d1, d2, d3, d4, amp_ok, level, mean, replica, difference, vss);
    input d0, d1, d2, d3, d4;
    output amp_ok;
    inout level, mean, replica, difference, vss;
    electrical d0, d1, d2, d3, d4, amp_ok, level, mean, replica, difference, vss;

    // crystal and load
    parameter real rm = 70e3;
    parameter real lm = 6.94e3;
    parameter real c0 = 2.8e-12;
    parameter real c1 = 22e-12;
    parameter real c2 = 22e-12;
    parameter real frequency = 32768;

    // core, fitted per corner
    parameter real unit_current = 15e-9;
    parameter real slope_n = 0.035;
    parameter real slope_p = 0.035;

    // slow bias
    parameter real mean_tau = 10e-3;
    parameter real replica_tau = 0.4e-3;

    // detector and comparator
    parameter real detector_slope = 0.035;
    parameter real hold_current = 0.73e-9;
    parameter real hold_capacitance = 18e-12;
    parameter real trip_amplitude = 0.11;
    parameter real trip_width = 0.2e-3;

    // logic levels
    parameter real supply = 1.8;
    parameter real bit_width = 0.05;

    real code, amplitude, omega, gm, rneg, mean_target, difference_target, error, difference_rate, trip, attack_tau, release_rate;

    // modified Bessel functions of the first kind by their series
    analog function real bessel_i0;
        input x;
        real x, term, total;
        integer k;
        begin
            term = 1.0;
            total = 1.0;
            for (k = 1; k < 60; k = k + 1) begin
                term = term * (x / 2) * (x / 2) / (k * k);
                total = total + term;
            end
            bessel_i0 = total;
        end
    endfunction

    analog function real bessel_i1;
        input x;
        real x, term, total;
        integer k;
        begin
            term = x / 2;
            total = term;
            for (k = 1; k < 60; k = k + 1) begin
                term = term * (x / 2) * (x / 2) / (k * (k + 1));
                total = total + term;
            end
            bessel_i1 = total;
        end
    endfunction

    // Gm(A) / gm of a weak-inversion device whose mean current is held
    analog function real large_signal_ratio;
        input x;
        real x;
        begin
            if (x < 1e-6)
                large_signal_ratio = 1.0;
            else
                large_signal_ratio = 2 * bessel_i1(x) / (x * bessel_i0(x));
        end
    endfunction

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        begin
            bit = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        omega = 2 * `M_PI * frequency;

        code = bit(V(d0, vss), supply / 2, bit_width) + 2 * bit(V(d1, vss), supply / 2, bit_width)
            + 4 * bit(V(d2, vss), supply / 2, bit_width) + 8 * bit(V(d3, vss), supply / 2, bit_width)
            + 16 * bit(V(d4, vss), supply / 2, bit_width);
        amplitude = exp(V(level, vss));

        // large-signal transconductance of both devices, and Vittoz's Rneg
        gm = code * unit_current * (large_signal_ratio(amplitude / slope_n) / slope_n
            + large_signal_ratio(amplitude / slope_p) / slope_p);
        rneg = gm * c1 * c2 / (pow(gm * c0, 2) + pow(omega * (c0 * c1 + c0 * c2 + c1 * c2), 2));

        // dA/dt = A (|Rneg| - Rm) / 2 Lm
        I(level, vss) <+ ddt(V(level, vss)) - (rneg - rm) / (2 * lm);

        // XIN mean, relative to its small-signal bias, towards n UT ln I0(A / n UT) below it
        mean_target = -slope_n * ln(bessel_i0(amplitude / slope_n));
        I(mean, vss) <+ ddt(V(mean, vss)) - (mean_target - V(mean, vss)) / mean_tau;

        // replica low-pass follows the mean
        I(replica, vss) <+ ddt(V(replica, vss)) - (V(mean, vss) - V(replica, vss)) / replica_tau;

        // detector difference, fast to rise and released at I_b / C_h
        attack_tau = hold_capacitance * detector_slope / hold_current;
        release_rate = hold_current / hold_capacitance;
        difference_target = detector_slope * ln(bessel_i0(amplitude / detector_slope)) + V(replica, vss) - V(mean, vss);
        error = difference_target - V(difference, vss);
        if (error > 0)
            difference_rate = error / attack_tau;
        else
            difference_rate = -release_rate * tanh(-error / (release_rate * attack_tau));
        I(difference, vss) <+ ddt(V(difference, vss)) - difference_rate;

        // comparator
        trip = detector_slope * ln(bessel_i0(trip_amplitude / detector_slope));
        V(amp_ok, vss) <+ supply * bit(V(difference, vss), trip, trip_width);
    end
endmodule
