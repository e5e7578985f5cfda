`timescale 1ps/1fs
// vco_rn: real-number VCO, the fitted curves of bench/vco.py.
//
// At each measured vi (0.3, 0.6, 0.9 V) the bank follows vco.py's fit:
//     1 / f(code)^2 = a + s + q s^2,   s = sum_k w_k bit_k(code)
// (1/f^2 linear in the bank's capacitance, q a small second-order term). Between those vi the
// frequency is the parabola through the three points; outside 0.3..0.9 V the end slope goes on
// for 0.15 V and then the curve is flat (an assumption: the VCO bench measures 0.3..0.9 V only,
// and the varactors' C-V flattens beyond). Then
//     f = f_bank(code, vi) * (1 + drift * (T - T_fit)) + K_p * (vp - 0.6 V)
// with drift in ppm/K from the VCO bench (T_fit: the temperature of the fit). Off (en low): 0 Hz.
// The constants are set by the bench from its parameter file before time 0.
module vco_rn (
    input logic [6:0] bank,
    input logic       en
);
    real a [0:2];          // 1/f^2 at code 0 (s^2) at vi = 0.3, 0.6, 0.9 V
    real w [0:20];         // bit weights, 7 per vi (vi index * 7 + bit)
    real q [0:2];          // second-order term (1/s^2 units: 1/Hz^2 per (1/Hz^2)^2)
    real kp_hz_per_v;      // proportional gain at vmid
    real drift_ppm_per_k;  // frequency drift with temperature
    real t_fit_c;          // temperature of the fit
    real temp_c;           // the die's temperature now

    function automatic real f_at(input integer k, input logic [6:0] code);
        real s;
        integer b;
        s = 0.0;
        for (b = 0; b < 7; b = b + 1) if (code[b]) s = s + w[k * 7 + b];
        f_at = 1.0 / $sqrt(a[k] + s + q[k] * s * s);
    endfunction

    // the bank's frequency at vi (Hz), before drift and vp
    function automatic real f_bank(input logic [6:0] code, input real vi_in);
        real f3, f6, f9, u, vi;
        vi = vi_in;                     // the varactors saturate 0.15 V beyond the measured range
        if (vi < 0.15) vi = 0.15;
        if (vi > 1.05) vi = 1.05;
        f3 = f_at(0, code);
        f6 = f_at(1, code);
        f9 = f_at(2, code);
        if (vi < 0.3) begin
            f_bank = f3 + (vi - 0.3) * (-3.0 * f3 + 4.0 * f6 - f9) / 0.6;   // slope at 0.3 V
        end else if (vi > 0.9) begin
            f_bank = f9 + (vi - 0.9) * (f3 - 4.0 * f6 + 3.0 * f9) / 0.6;    // slope at 0.9 V
        end else begin
            u = (vi - 0.6) / 0.3;                                           // -1 .. 1
            f_bank = f6 + u * (f9 - f3) / 2.0 + u * u * (f9 + f3 - 2.0 * f6) / 2.0;
        end
    endfunction

    // f with drift, vp at vmid (Hz); 0 when off
    function automatic real f0_hz(input real vi);
        if (!en) f0_hz = 0.0;
        else     f0_hz = f_bank(bank, vi) * (1.0 + 1e-6 * drift_ppm_per_k * (temp_c - t_fit_c));
    endfunction
endmodule
