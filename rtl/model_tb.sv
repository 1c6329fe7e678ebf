`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic       pd = 1'b0;
    real        vin = 1.0;
    logic       pda, sample, phi1, phi2, lclk, cmp, drdy;
    logic [9:0] d, dout;
    real        vsampled;

    weir_model dut (.*);

    always #31.25 clk = ~clk;

    // input: dc levels from a file, one a frame, or a sine, or a slow ramp
    string wave = "levels";
    real   levels[$];
    real   amplitude = 0.4;
    real   centre = 1.0;
    real   frequency = 0.0;
    real   low = 0.59;
    real   high = 1.41;
    int    count = 0;
    int    converted = 0;

    initial begin
        string path;
        int    file;
        real   level;
        void'($value$plusargs("wave=%s", wave));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("centre=%f", centre));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("low=%f", low));
        void'($value$plusargs("high=%f", high));
        if (wave == "levels") begin
            if (!$value$plusargs("levels=%s", path)) $fatal(1, "model_tb: +levels=FILE is needed");
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
            while ($fscanf(file, "%f\n", level) == 1) levels.push_back(level);
            if (!$feof(file)) $fatal(1, "model_tb: garbled level in %s", path);
            $fclose(file);
            if (levels.size() == 0) $fatal(1, "model_tb: no level in %s", path);
            count = levels.size();
            vin = levels[0];
        end else if (wave != "sine" && wave != "ramp") begin
            $fatal(1, "model_tb: unknown wave %s", wave);
        end
        if (count <= 0) $fatal(1, "model_tb: +count=N is needed");
        #100 rstn = 1'b1;
    end

    // the sine and the ramp move between the model's steps
    initial begin
        if (wave != "levels") begin
            forever begin
                real now;
                now = $realtime * 1e-9;
                if (wave == "sine") vin = centre + amplitude * $sin(2.0 * PI * frequency * now);
                else                vin = low + (high - low) * now / (real'(count + 1) * 1e-6);
                #0.25;
            end
        end
    end

    // one line a conversion; the first frame after reset is printed too and judged by the reader
    always @(posedge clk) begin
        if (drdy) begin
            $display("conversion %0d %.9f %0d", converted, vsampled, dout);
            converted++;
            if (wave == "levels" && converted <= count) vin = levels[converted - 1];
            if (converted == count + 1) $finish;
        end
    end

endmodule
