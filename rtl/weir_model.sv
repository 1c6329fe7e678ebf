`timescale 1ns / 1ps

module weir_model (
    input  logic       clk,
    input  logic       rstn,
    input  logic       pd,
    input  real        vin,
    output logic       pda,
    output logic       sample,
    output logic       phi1,
    output logic       phi2,
    output logic       lclk,
    output logic       cmp,
    output logic [9:0] d,
    output logic [9:0] dout,
    output logic       drdy,
    output real        vsampled
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CELSIUS = 273.15;

    controller control (.*);

    // parameters from the block benches, ideal until a file is read
    real vrefp = 1.4;
    real vrefn = 0.6;
    real weight[10];
    real tau_col = 5e-9;
    real tau_sampled = 4e-9;
    real tau_trial = 3e-9;
    real trip = 0.0;
    real drift = 0.0;
    real temp_c = 27.0;
    real c1 = 50e-15;
    real c_latch = 50e-15;
    real gain_decision = 10.0;
    real noise_sampled = 0.0;
    real noise_decision = 0.0;
    real step_ns = 0.25;
    bit  noisy = 1'b0;
    int  seed = 1;

    task automatic read_parameters(input string path);
        int    file;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while ($fscanf(file, "%s = %f\n", name, value) == 2) begin
            case (name)
                "vrefp":          vrefp = value;
                "vrefn":          vrefn = value;
                "weight0":        weight[0] = value;
                "weight1":        weight[1] = value;
                "weight2":        weight[2] = value;
                "weight3":        weight[3] = value;
                "weight4":        weight[4] = value;
                "weight5":        weight[5] = value;
                "weight6":        weight[6] = value;
                "weight7":        weight[7] = value;
                "weight8":        weight[8] = value;
                "weight9":        weight[9] = value;
                "tau_col_s":      tau_col = value;
                "tau_sampled_s":  tau_sampled = value;
                "tau_trial_s":    tau_trial = value;
                "trip_v":         trip = value;
                "drift_v_per_s":  drift = value;
                "temp_c":         temp_c = value;
                "c1_f":           c1 = value;
                "c_latch_f":      c_latch = value;
                "gain_decision":  gain_decision = value;
                "noise_sampled_v":  noise_sampled = value;
                "noise_decision_v": noise_decision = value;
                default: $fatal(1, "model: unknown parameter %s in %s", name, path);
            endcase
        end
        if (!$feof(file)) $fatal(1, "model: garbled line in %s", path);
        $fclose(file);
    endtask

    // seeded gaussian draw of a given rms
    function automatic real gaussian(input real rms);
        if (!noisy || rms == 0.0) return 0.0;
        return rms * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    function automatic real dac(input logic [9:0] code);
        real level = vrefn;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (code[bit_index]) level += (vrefp - vrefn) * weight[bit_index];
        return level;
    endfunction

    function automatic real ktc(input real capacitance);
        return $sqrt(BOLTZMANN * (temp_c + CELSIUS) / capacitance);
    endfunction

    // analog state
    // vcol: the column line, one pole toward the pixel's level
    // vpre: the preamp's output referred to its input, closed on the bottom plates by phi1, else one pole,
    // slower while phi2 holds C2 on VCM
    // held: the sample frozen on C2 at phi2 falling
    real vcol = 1.0;
    real vpre = 1.0;
    real held = 1.0;
    real t1 = 0.0;
    real t2 = 0.0;
    logic phi1_last = 1'b1;
    logic phi2_last = 1'b1;
    logic lclk_last = 1'b0;

    real vcol_at_sample = 0.0;

    initial cmp = 1'b0;
    assign vsampled = vcol_at_sample;

    task automatic advance(input real dt, input real now);
        real plates;
        vcol = vin + (vcol - vin) * $exp(-dt / tau_col);
        plates = sample ? vcol : dac(d);
        if (phi1) vpre = plates;
        else      vpre = plates + (vpre - plates) * $exp(-dt / (phi2 ? tau_sampled : tau_trial));

        // t1: the charge on XT is frozen
        if (phi1_last && !phi1) t1 = now;

        // t2: the sample, with the kT/C1 residue the preamp left and kT/C2 referred to the input
        if (phi2_last && !phi2) begin
            real residue;
            t2 = now;
            residue = ktc(c1) * $exp(-(t2 - t1) / tau_sampled);
            held = vpre + gaussian(residue) + gaussian(ktc(c_latch) / gain_decision) + gaussian(noise_sampled);
            vcol_at_sample = vcol;
        end

        // decision on lclk rising: keep the bit while the dac lies below the trip point
        if (!lclk_last && lclk)
            cmp = vpre < held + trip + drift * (now - t2) + gaussian(noise_decision);

        phi1_last = phi1;
        phi2_last = phi2;
        lclk_last = lclk;
    endtask

    // steps sit half a step off the clock edges, so that no edge and step share a time
    initial begin
        string path;
        for (int bit_index = 0; bit_index < 10; bit_index++) weight[bit_index] = real'(1 << bit_index) / 1024.0;
        if ($value$plusargs("model=%s", path)) read_parameters(path);
        if ($value$plusargs("seed=%d", seed)) noisy = 1'b1;
        void'($value$plusargs("step_ns=%f", step_ns));
        #(step_ns / 2);
        forever begin
            advance(step_ns * 1e-9, $realtime * 1e-9);
            #(step_ns);
        end
    end

endmodule
