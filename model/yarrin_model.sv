`timescale 1ns / 1ps

// Real-number model of the Yarrin loop, one step per clock period. CLK high is phi1, in which the
// first integrator samples the input; the comparator decides on the fall of CLK, and phi2 (CLK
// low) transfers the sampled charge and the DAC's reference charge into both integrators, whose
// new states stand at the next rise. Each integrator leaks through the OTA's finite gain, settles
// with the loop's time constant and slew limit, and clips at the OTA's range. The references come
// through their source impedance and sag with the charge that the sampling capacitors draw.
// Volts are differential unless a name says otherwise.
module yarrin_model #(
    // capacitor unit counts of the netlists
    parameter int  CS1_UNITS = 7,
    parameter int  CF1_UNITS = 53,
    parameter int  C4_UNITS = 23,
    parameter int  C5_UNITS = 3,
    parameter int  CF2_UNITS = 29,
    parameter int  CV1_UNITS = 15,
    parameter int  CV2_UNITS = 19,
    parameter real CS1_FARAD = 1.499e-12,
    parameter real C5_FARAD = 0.2205e-12,

    // OTAs in their phase-2 feedback
    parameter real GAIN1 = 1000.0,
    parameter real BETA1 = 0.78,
    parameter real TAU1_NS = 8.0,
    parameter real SLEW1_V_PER_NS = 0.1,
    parameter real RANGE1_V = 0.5,
    parameter real GAIN2 = 1000.0,
    parameter real BETA2 = 0.4,
    parameter real TAU2_NS = 8.0,
    parameter real SLEW2_V_PER_NS = 0.1,
    parameter real RANGE2_V = 0.5,
    parameter real SETTLE_NS = 90.0,

    // comparator, referred to (CV1 v1 + CV2 v2) / (CV1 + CV2)
    parameter real COMP_OFFSET_V = 0.0,
    parameter real COMP_HYSTERESIS_V = 0.0,

    // references and their source
    parameter real VREF = 0.6,
    parameter real REF_OHM = 100.0,
    parameter real REF_FARAD = 10e-9,
    parameter real PERIOD_NS = 195.3125,

    // noise, referred to the input, rms per sample
    parameter real KTC_RMS_V = 0.0,
    parameter real OTA1_WHITE_RMS_V = 0.0,
    parameter real OTA1_FLICKER_V2 = 0.0,  // S(f) = OTA1_FLICKER_V2 / f, V^2/Hz
    parameter int  SEED = 1,

    // bias start-up after the enable
    parameter real BIAS_START_NS = 3000.0,

    // 0 leaves the ideal loop of unit-count ratios: no leak, settling, clipping, offset, sag or noise
    parameter bit  CIRCUIT_EFFECTS = 1
) (
    input  logic clk,
    input  logic bias_en,
    input  logic int_reset,
    input  real  vin,
    output logic dout,
    output real  v1,
    output real  v2,
    output logic bias_ok
);

    localparam real A1 = real'(CS1_UNITS) / CF1_UNITS;
    localparam real A4 = real'(C4_UNITS) / CF2_UNITS;
    localparam real A5 = real'(C5_UNITS) / CF2_UNITS;
    localparam real W1 = real'(CV1_UNITS) / (CV1_UNITS + CV2_UNITS);
    localparam real W2 = real'(CV2_UNITS) / (CV1_UNITS + CV2_UNITS);
    localparam real HALF_NS = PERIOD_NS / 2.0;
    localparam real FS = 1e9 / PERIOD_NS;
    localparam int  FLICKER_POLES = 12;
    localparam real PI = 3.14159265358979;

    real u_sampled, noise_sampled;
    real ota1_noise, ota1_noise_last;
    real refp, refn;
    real flicker_state [FLICKER_POLES];
    real flicker_rho [FLICKER_POLES];
    real flicker_sigma;
    logic bit_q;
    logic bias_on;
    realtime bias_rise;
    longint unsigned rng;

    // Seeded normal draws: xorshift64 and Box-Muller
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 7;
        rng ^= rng << 17;
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Linear settling with a slew limit over one window
    function automatic real settled_step(real step, real tau_ns, real slew, real window_ns);
        real size, slewing_ns;
        size = step < 0.0 ? -step : step;
        if (size <= slew * tau_ns) return step * (1.0 - $exp(-window_ns / tau_ns));
        slewing_ns = size / slew - tau_ns;
        if (slewing_ns >= window_ns) return (step < 0.0 ? -1.0 : 1.0) * slew * window_ns;
        return step - (step < 0.0 ? -1.0 : 1.0) * slew * tau_ns * $exp(-(window_ns - slewing_ns) / tau_ns);
    endfunction

    function automatic real clipped(real value, real range);
        if (value > range) return range;
        if (value < -range) return -range;
        return value;
    endfunction

    // One phase-2 transfer: finite gain sets the end point, then settling and clipping
    function automatic real transfer(real state, real charge, real inputs_ratio, real gain, real beta,
                                     real tau_ns, real slew, real range);
        real leak_keep, gain_keep, target;
        if (!CIRCUIT_EFFECTS) return state + charge;
        gain_keep = 1.0 / (1.0 + 1.0 / (beta * gain));
        leak_keep = (1.0 + (1.0 / beta - inputs_ratio) / gain) * gain_keep;
        target = leak_keep * state + gain_keep * charge;
        return clipped(state + settled_step(target - state, tau_ns, slew, SETTLE_NS), range);
    endfunction

    // Flicker noise as a sum of Lorentzians, two poles a decade from 10 Hz up. Each of variance
    // sigma^2 adds up to S(f) = 2 sigma^2 / (ln(10) f) between the poles.
    function automatic real flicker_step();
        real total = 0.0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_state[k] = flicker_rho[k] * flicker_state[k]
                             + flicker_sigma * $sqrt(1.0 - flicker_rho[k] * flicker_rho[k]) * normal();
            total += flicker_state[k];
        end
        return total;
    endfunction

    initial begin
        rng = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
        repeat (16) void'(uniform());
        flicker_sigma = $sqrt(OTA1_FLICKER_V2 * $ln(10.0) / 2.0);
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_rho[k] = $exp(-2.0 * PI * 10.0 * (10.0 ** (k / 2.0)) / FS);
            flicker_state[k] = flicker_sigma * normal();
        end
        v1 = 0.0;
        v2 = 0.0;
        dout = 1'b0;
        bit_q = 1'b0;
        bias_ok = 1'b0;
        bias_on = 1'b0;
        refp = VREF / 2.0;
        refn = -VREF / 2.0;
        ota1_noise = 0.0;
        ota1_noise_last = 0.0;
        u_sampled = 0.0;
        noise_sampled = 0.0;
    end

    // bias start-up, timed from the enable's rise and looked at on every clock edge
    always @(bias_en or clk) begin
        if (!bias_en) begin
            bias_ok = 1'b0;
            bias_on = 1'b0;
        end else begin
            if (!bias_on) begin
                bias_on = 1'b1;
                bias_rise = $realtime;
            end
            if ($realtime - bias_rise >= BIAS_START_NS) bias_ok = 1'b1;
        end
    end

    // end of phi1: input held on Cs1 and C5, comparator decides
    always @(negedge clk) begin
        if (bias_ok) begin
            real w, threshold;
            u_sampled = vin;
            noise_sampled = CIRCUIT_EFFECTS ? KTC_RMS_V * normal() : 0.0;
            w = W1 * v1 + W2 * v2;
            threshold = CIRCUIT_EFFECTS ? COMP_OFFSET_V - (bit_q ? 1.0 : -1.0) * COMP_HYSTERESIS_V / 2.0 : 0.0;
            bit_q = w > threshold;
            dout <= bit_q;
        end
    end

    // phi2: DAC charge from the references, transfer into both integrators
    always @(posedge clk) begin
        if (bias_ok) begin
            real sign, y1, y5, share, settle_ref, charge1, charge2, vn;
            sign = bit_q ? 1.0 : -1.0;

            if (CIRCUIT_EFFECTS && REF_OHM > 0.0) begin
                // Cs1 and C5 bottom plates meet the reference nodes: charge sharing, then recovery through
                // the source for the rest of phi2. With bit 1 REFP takes Cs1 from INP and C5 from INN.
                real charge_p, refp_end, refn_end, cap;
                cap = CS1_FARAD + C5_FARAD;
                charge_p = sign * (CS1_FARAD - C5_FARAD) * u_sampled / 2.0;
                settle_ref = $exp(-HALF_NS * 1e-9 / (REF_OHM * (REF_FARAD + cap)));
                refp_end = VREF / 2.0 + ((REF_FARAD * refp + charge_p) / (REF_FARAD + cap) - VREF / 2.0) * settle_ref;
                refn_end = -VREF / 2.0 + ((REF_FARAD * refn - charge_p) / (REF_FARAD + cap) + VREF / 2.0) * settle_ref;
                y1 = sign * (refp_end - refn_end);
                // phi1: the nodes recover with only the decoupling capacitors on them
                settle_ref = $exp(-HALF_NS * 1e-9 / (REF_OHM * REF_FARAD));
                refp = VREF / 2.0 + (refp_end - VREF / 2.0) * settle_ref;
                refn = -VREF / 2.0 + (refn_end + VREF / 2.0) * settle_ref;
            end else begin
                y1 = sign * VREF;
            end
            y5 = y1;

            // OTA1 input noise: the sample at the end of phi2 enters with 1/beta, the previous one leaves
            // with the parasitic and feedback share, so only its change reaches v1 beyond the Cs1 share
            if (CIRCUIT_EFFECTS) begin
                ota1_noise_last = ota1_noise;
                ota1_noise = OTA1_WHITE_RMS_V * normal() + (OTA1_FLICKER_V2 > 0.0 ? flicker_step() : 0.0);
                vn = A1 * ota1_noise + (1.0 / BETA1 - A1) * (ota1_noise - ota1_noise_last);
            end else begin
                vn = 0.0;
            end

            charge1 = A1 * (u_sampled + noise_sampled - y1) + vn;
            charge2 = A4 * v1 - A5 * (u_sampled + y5);

            if (int_reset) begin
                v1 = 0.0;
                v2 = 0.0;
            end else begin
                v2 = transfer(v2, charge2, A4 + A5, GAIN2, BETA2, TAU2_NS, SLEW2_V_PER_NS, RANGE2_V);
                v1 = transfer(v1, charge1, A1, GAIN1, BETA1, TAU1_NS, SLEW1_V_PER_NS, RANGE1_V);
            end
        end else begin
            v1 = 0.0;
            v2 = 0.0;
        end
    end

endmodule
