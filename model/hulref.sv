// Real-number model of hulref. vref_static follows the circuit's equations, VREF = k_range
// (VTRIM + Vos_buffer) with VTRIM = VBE1(T) + (RPTAT(code) / R3) dVBE(T) + k_vdd (vdd - 3.3 V),
// and vref adds the chopped residual and a triangle ripple at the chopper frequency.
// With en low vref is 0 V, and after en rises it returns to that value once WAKE_NS has passed.
// With clkdiv high the chopper runs on a toggle of clk's rising edges, cleared while en is low.
// VBE1 and dVBE both follow V(T) = c0 + c1 x + c2 x ln(x), x = T / 300.15 K, through -40, 27
// and 85 C, because dVBE is not PTAT in this kit.
//
// The defaults are the model bench's fit at tt, extracted core and schematic leaves
// (signoff sim signoff/hulref.toml model --corner tt --samples 0).

`timescale 1ns / 1ps

module hulref #(
    // VBE1(T)
    parameter real VBE1_C0_V = 1.097891,
    parameter real VBE1_C1_V = -0.3293157,
    parameter real VBE1_C2_V = -0.1329747,

    // dVBE(T)
    parameter real DVBE_C0_V = 0.001879542,
    parameter real DVBE_C1_V = 0.05614721,
    parameter real DVBE_C2_V = 0.005953684,

    // RPTAT / R3, a straight line in the code
    parameter real RPTAT_R3_CODE16 = 7.442467,
    parameter real RPTAT_R3_STEP = 0.0146111,

    // supply, V per V
    parameter real K_VDD = 0.0001284038,

    // buffer and range divider
    parameter real K_RANGE_1V2 = 0.9999799,
    parameter real K_RANGE_2V4 = 1.999898,
    parameter real VOS_BUFFER_1V2_V = 5.090631e-05,
    parameter real VOS_BUFFER_2V4_V = 4.953538e-05,

    // Chopped residual at VTRIM: -0.15 mV at VREF, the mean over 16 mismatch samples at tt in
    // the 1.2 V range, from the last CI run (hulref, section Results). Samples 17 to 32 of the
    // same draws give -0.04 mV.
    parameter real RESIDUAL_V = -0.15e-3,

    // Ripple in % of VREF, peak-to-peak over whole clock periods: the worst corner without
    // mismatch in the same CI run (fast_hot, 1.2 V range). Its worst mismatch sample reached
    // 0.0226 % (tt, 2.4 V range).
    parameter real RIPPLE_PP_PCT = 0.0046,

    // ripple drawing step
    parameter real RIPPLE_STEP_NS = 50.0,

    // From en rising to vref within 0.1 % of its final average: 0.2121 ms at tt in both ranges
    // (signoff sim signoff/hulref.toml wake --corner tt, extracted core and schematic leaves).
    // The same run gave 0.1947 ms at fast_hot and 0.2499 ms at slow_cold.
    parameter real WAKE_NS = 212110.0
) (
    input  real        vdd,          // V
    input  real        temp_c,       // C
    input  logic [4:0] trim,
    input  logic       range_sel,    // high selects 2.4 V
    input  logic       clk,
    input  logic       en,           // high is on
    input  logic       clkdiv,       // high runs the chopper at half the clock frequency
    output real        vref,         // V, chopped: static, residual and ripple
    output real        vref_static   // V, mean of the two static clock phases with en high
);

    localparam real REFERENCE_K = 300.15;
    localparam real ZERO_C_K = 273.15;
    localparam real VDD_NOMINAL_V = 3.3;
    localparam int CENTRE_CODE = 16;

    function automatic real law(input real temp_c, input real c0, input real c1, input real c2);
        real x;
        x = (temp_c + ZERO_C_K) / REFERENCE_K;
        return c0 + c1 * x + c2 * x * $ln(x);
    endfunction

    // static value
    real vbe1, dvbe, rptat_r3, vtrim, k_range, vos_buffer;

    assign vbe1 = law(temp_c, VBE1_C0_V, VBE1_C1_V, VBE1_C2_V);
    assign dvbe = law(temp_c, DVBE_C0_V, DVBE_C1_V, DVBE_C2_V);
    assign rptat_r3 = RPTAT_R3_CODE16 + RPTAT_R3_STEP * (int'(trim) - CENTRE_CODE);
    assign vtrim = vbe1 + rptat_r3 * dvbe + K_VDD * (vdd - VDD_NOMINAL_V);
    assign k_range = range_sel ? K_RANGE_2V4 : K_RANGE_1V2;
    assign vos_buffer = range_sel ? VOS_BUFFER_2V4_V : VOS_BUFFER_1V2_V;
    assign vref_static = k_range * (vtrim + vos_buffer);

    // chopper clock
    logic divided = 1'b0;
    logic chop;

    always @(posedge clk or negedge en)
        if (!en)
            divided <= 1'b0;
        else
            divided <= !divided;

    assign chop = clkdiv ? divided : clk;

    // wake-up
    realtime wake_time = 0.0;

    always @(posedge en)
        wake_time = $realtime + WAKE_NS;

    // chopper half period, from the last two edges
    realtime edge_time = 0.0;
    realtime half_period = 0.0;
    int edges = 0;

    always @(chop) begin
        if (edges > 0)
            half_period = $realtime - edge_time;
        edge_time = $realtime;
        if (edges < 2)
            edges = edges + 1;
    end

    // The triangle rises while chop is high and falls while it is low. It is drawn in steps of
    // RIPPLE_STEP_NS, and it is zero until two edges have set the period and once the clock
    // has stopped for a whole period. The same steps end the wake-up delay.
    bit refresh = 1'b0;
    always #(RIPPLE_STEP_NS) refresh = !refresh;

    real ripple, share;

    always @(refresh or vref_static or k_range or en) begin
        ripple = 0.0;
        if (edges == 2 && half_period > 0.0 && $realtime - edge_time < 2.0 * half_period) begin
            share = ($realtime - edge_time) / half_period;
            if (share > 1.0)
                share = 1.0;
            ripple = RIPPLE_PP_PCT / 100.0 * vref_static * (chop ? share - 0.5 : 0.5 - share);
        end
        if (en && $realtime >= wake_time)
            vref = vref_static + k_range * RESIDUAL_V + ripple;
        else
            vref = 0.0;
    end

endmodule
