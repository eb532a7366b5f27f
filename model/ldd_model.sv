`timescale 1ps / 1fs

// OUTP side of the macro and its laser, advanced one fourth-order
// Runge-Kutta step of STEP seconds on every rising edge of clk; data is the
// bit that the laser current should follow, changed on a clk edge
module ldd_model #(
    // switch current and pulse current after a data edge, from tables
    parameter string EDGE_FILE = "edges.txt",
    parameter real I_DAC = 31.0e-3,
    parameter real I_OFF = 0.0,
    parameter real V_STACK = 0.5,
    parameter real V_KNEE = 0.1,
    parameter real K_SLOW = 0.0,
    parameter real TAU_SLOW = 1.0e-9,

    // output network
    parameter real C_OUT = 0.4e-12,
    parameter real R_LOSS = 1.0e3,
    parameter real C_LOSS = 0.0,
    parameter real R_SNUB = 150.0,
    parameter real C_SNUB = 2.5e-12,
    parameter real C_COUPLER = 2.7e-12,
    parameter real R_LOAD = 100.0,
    parameter real C_LOAD = 0.3e-12,

    // supplies and temperature
    parameter real VDD = 1.8,
    parameter real VLD = 3.3,
    parameter real TEMP = 27.0,

    // laser, pad and bias tee of the bench
    parameter real L_WIRE = 2.0e-9,
    parameter real R_DIE = 10.0,
    parameter real DIODE_N = 2.0,
    parameter real DIODE_IS = 1.73e-11,
    parameter real C_PAD = 0.5e-12,
    parameter real L_BEAD = 1.0e-6,
    parameter real R_BEAD = 600.0,
    parameter real C_BIAS = 2.0e-12,
    parameter real I_BIAS = 20.0e-3,

    parameter real STEP = 1.0e-12
) (
    input  logic clk,
    input  logic data,
    output real  i_die,
    output real  v_pad
);

    typedef struct {
        real i_laser;
        real v_out;
        real v_snub;
        real v_load;
        real i_bead;
        real v_bias;
        real slow;
        real v_loss;
    } state_t;

    localparam real BOLTZMANN_Q = 8.617333e-5;
    localparam real T_NOMINAL = 300.15;
    localparam real T_DIE = TEMP + 273.15;
    localparam real V_THERMAL = BOLTZMANN_Q * T_DIE;
    localparam int EDGES = 16;
    localparam int TABLE = 4301;
    localparam real TABLE_FROM = -300.0e-12;
    localparam real TABLE_STEP = 1.0e-12;

    // ngspice's default diode temperature law (EG 1.11, XTI 3)
    real is_die;

    // slow settling, which +k_slow and +tau_slow override at run time so
    // that one build serves the fit of the settling and the runs after it
    real k_slow;
    real tau_slow;

    // rising share, falling share, pulse current after a rise, after a fall
    real tables[4][TABLE];

    state_t x;
    real now;
    real base;
    real edge_time[EDGES];
    real edge_sign[EDGES];
    int edge_count;
    logic last_data;

    function automatic real lookup(int column, real u);
        real position;
        int k;
        position = (u - TABLE_FROM) / TABLE_STEP;
        if (position <= 0.0) return tables[column][0];
        if (position >= TABLE - 1) return tables[column][TABLE - 1];
        k = int'($floor(position));
        return tables[column][k] + (position - k) * (tables[column][k + 1] - tables[column][k]);
    endfunction

    // steered share: each data edge adds its measured step
    function automatic real share(real t);
        real s;
        s = base;
        for (int k = 0; k < edge_count; k++) begin
            if (edge_sign[k] > 0.0)
                s += lookup(0, t - edge_time[k]);
            else
                s -= 1.0 - lookup(1, t - edge_time[k]);
        end
        return s;
    endfunction

    // current the pulse pairs add to the coupler node
    function automatic real pulse(real t);
        real i;
        i = 0.0;
        for (int k = 0; k < edge_count; k++)
            i += lookup(edge_sign[k] > 0.0 ? 2 : 3, t - edge_time[k]);
        return i;
    endfunction

    // stack compliance: the current falls once the pad drops under its need
    function automatic real compliance(real v);
        if (v <= V_STACK) return 0.0;
        return 1.0 - $exp(-(v - V_STACK) / V_KNEE);
    endfunction

    function automatic real switch_current(real s, real slow, real v);
        return I_OFF + I_DAC * compliance(v) * (s - k_slow * (s - slow));
    endfunction

    function automatic real diode_voltage(real i);
        real ratio;
        ratio = i / is_die;
        if (ratio < -0.999) ratio = -0.999;
        return DIODE_N * V_THERMAL * $ln(1.0 + ratio);
    endfunction

    function automatic state_t derivative(real t, state_t s);
        state_t d;
        real share_now;
        real i_switch;
        real i_snub;
        real i_into_bead;
        real i_loss;
        real pad_sum;
        real load_sum;
        real det;

        share_now = share(t);
        i_switch = switch_current(share_now, s.slow, s.v_out);
        i_snub = (s.v_out - s.v_snub - VDD) / R_SNUB;
        i_into_bead = s.i_bead + (s.v_out - s.v_bias) / R_BEAD;
        i_loss = (C_LOSS > 0.0) ? (s.v_out - s.v_loss) / R_LOSS : 0.0;

        // pad and coupler node share the coupler's current
        pad_sum = s.i_laser - i_switch - i_snub - i_into_bead - i_loss;
        load_sum = -s.v_load / R_LOAD + pulse(t);
        det = (C_OUT + C_PAD) * C_LOAD + C_COUPLER * (C_OUT + C_PAD + C_LOAD);
        d.v_out = (pad_sum * (C_LOAD + C_COUPLER) + C_COUPLER * load_sum) / det;
        d.v_load = (load_sum * (C_OUT + C_PAD + C_COUPLER) + C_COUPLER * pad_sum) / det;

        d.i_laser = (VLD - diode_voltage(s.i_laser) - R_DIE * s.i_laser - s.v_out) / L_WIRE;
        d.v_snub = i_snub / C_SNUB;
        d.i_bead = (s.v_out - s.v_bias) / L_BEAD;
        d.v_bias = (i_into_bead - I_BIAS) / C_BIAS;
        d.slow = (share_now - s.slow) / tau_slow;
        d.v_loss = (C_LOSS > 0.0) ? i_loss / C_LOSS : 0.0;
        return d;
    endfunction

    function automatic state_t advance(state_t s, state_t d, real h);
        state_t r;
        r.i_laser = s.i_laser + h * d.i_laser;
        r.v_out = s.v_out + h * d.v_out;
        r.v_snub = s.v_snub + h * d.v_snub;
        r.v_load = s.v_load + h * d.v_load;
        r.i_bead = s.i_bead + h * d.i_bead;
        r.v_bias = s.v_bias + h * d.v_bias;
        r.slow = s.slow + h * d.slow;
        r.v_loss = s.v_loss + h * d.v_loss;
        return r;
    endfunction

    // settled state for a held bit
    function automatic state_t settled(real bit_value);
        state_t s;
        real i_switch;
        s.v_out = VLD - 1.2;
        for (int k = 0; k < 50; k++) begin
            i_switch = I_OFF + I_DAC * bit_value * compliance(s.v_out);
            s.i_laser = I_BIAS + i_switch;
            s.v_out = VLD - diode_voltage(s.i_laser) - R_DIE * s.i_laser;
        end
        s.v_snub = s.v_out - VDD;
        s.v_load = 0.0;
        s.i_bead = I_BIAS;
        s.v_bias = s.v_out;
        s.slow = bit_value;
        s.v_loss = s.v_out;
        return s;
    endfunction

    function automatic real settled_current(real bit_value);
        state_t s;
        s = settled(bit_value);
        return s.i_laser;
    endfunction

    initial begin
        int handle;
        real time_ps;
        handle = $fopen(EDGE_FILE, "r");
        if (handle == 0) $fatal(1, "cannot read %s", EDGE_FILE);
        for (int k = 0; k < TABLE; k++) begin
            if ($fscanf(handle, "%f %f %f %f %f", time_ps, tables[0][k], tables[1][k],
                        tables[2][k], tables[3][k]) != 5)
                $fatal(1, "%s: line %0d is not five numbers", EDGE_FILE, k + 1);
        end
        $fclose(handle);

        if (!$value$plusargs("k_slow=%f", k_slow)) k_slow = K_SLOW;
        if (!$value$plusargs("tau_slow=%f", tau_slow)) tau_slow = TAU_SLOW;
        if (tau_slow <= 0.0) $fatal(1, "slow settling time %g is not positive", tau_slow);

        is_die = DIODE_IS * $exp((T_DIE / T_NOMINAL - 1.0) * 1.11 / (DIODE_N * V_THERMAL))
                 * $pow(T_DIE / T_NOMINAL, 3.0 / DIODE_N);
        now = 0.0;
        edge_count = 0;
        last_data = data;
        base = data ? 1.0 : 0.0;
        x = settled(base);
        i_die = x.i_laser;
        v_pad = x.v_out;
    end

    always @(posedge clk) begin
        state_t k1, k2, k3, k4;

        // edges past the end of their tables fold into the base
        while (edge_count > 0 && now - edge_time[0] > TABLE_FROM + (TABLE - 1) * TABLE_STEP) begin
            base += edge_sign[0];
            for (int k = 1; k < edge_count; k++) begin
                edge_time[k - 1] = edge_time[k];
                edge_sign[k - 1] = edge_sign[k];
            end
            edge_count--;
        end

        // a data change starts an edge
        if (data !== last_data) begin
            if (edge_count == EDGES) $fatal(1, "more than %0d data edges inside one edge table", EDGES);
            edge_time[edge_count] = now;
            edge_sign[edge_count] = data ? 1.0 : -1.0;
            edge_count++;
            last_data = data;
        end

        k1 = derivative(now, x);
        k2 = derivative(now + 0.5 * STEP, advance(x, k1, 0.5 * STEP));
        k3 = derivative(now + 0.5 * STEP, advance(x, k2, 0.5 * STEP));
        k4 = derivative(now + STEP, advance(x, k3, STEP));
        x.i_laser += STEP / 6.0 * (k1.i_laser + 2.0 * k2.i_laser + 2.0 * k3.i_laser + k4.i_laser);
        x.v_out += STEP / 6.0 * (k1.v_out + 2.0 * k2.v_out + 2.0 * k3.v_out + k4.v_out);
        x.v_snub += STEP / 6.0 * (k1.v_snub + 2.0 * k2.v_snub + 2.0 * k3.v_snub + k4.v_snub);
        x.v_load += STEP / 6.0 * (k1.v_load + 2.0 * k2.v_load + 2.0 * k3.v_load + k4.v_load);
        x.i_bead += STEP / 6.0 * (k1.i_bead + 2.0 * k2.i_bead + 2.0 * k3.i_bead + k4.i_bead);
        x.v_bias += STEP / 6.0 * (k1.v_bias + 2.0 * k2.v_bias + 2.0 * k3.v_bias + k4.v_bias);
        x.slow += STEP / 6.0 * (k1.slow + 2.0 * k2.slow + 2.0 * k3.slow + k4.slow);
        x.v_loss += STEP / 6.0 * (k1.v_loss + 2.0 * k2.v_loss + 2.0 * k3.v_loss + k4.v_loss);
        now += STEP;

        i_die = x.i_laser;
        v_pad = x.v_out;
    end

endmodule
