`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF = 31.25;
    localparam real VREFN = 0.6;
    localparam real LSB = 0.8 / 1024.0;
    localparam int  WAKE_EDGES = 11;
    localparam int  WAKE_LIMIT = 12;
    localparam int  NOISE_SEED = 20261224;
    localparam int  MESSAGES = 8;

    localparam int FRAME = 0;
    localparam int TRIAL = 1;
    localparam int EDGES = 2;
    localparam int CODE = 3;
    localparam int TRANSFER = 4;
    localparam int POWER_DOWN = 5;
    localparam int WAKE = 6;
    localparam int RESET = 7;
    localparam int KINDS = 8;

    logic       clk = 1'b0;
    logic       rstn = 1'b1;
    logic       pd = 1'b0;
    real        vin = 1.0;
    logic       pda, sample, phi1, phi2, lclk, cmp, drdy;
    logic [9:0] d, dout;
    real        vsampled;

    weir_model dut (.*);

    always #(HALF) clk = ~clk;

    // counts
    string names[KINDS] = '{"frame", "trial", "edges", "code", "transfer", "power_down", "wake", "reset"};
    int    checks[KINDS];
    int    failed[KINDS];
    int    conversions = 0;
    int    noisy_frames = 0;
    int    noisy_off_ideal = 0;
    bit    armed = 1'b0;

    function automatic void check(input int kind, input bit good, input string what);
        checks[kind]++;
        if (!good) begin
            failed[kind]++;
            if (failed[kind] <= MESSAGES) $display("%.3f ns %s: %s", $realtime, names[kind], what);
        end
    endfunction

    function automatic bit trial(input int phase);
        return phase >= 5 && phase <= 14;
    endfunction

    function automatic bit phi1_of(input int phase);
        return !(phase >= 4 && phase <= 14);
    endfunction

    function automatic string clock_name(input int phase);
        if (phase < 0) return "an idle clock";
        return $sformatf("c%0d", phase);
    endfunction

    function automatic int ideal(input real level);
        real position;
        position = (level - VREFN) / LSB;
        if (position < 0.0) return 0;
        if (position >= 1023.0) return 1023;
        return int'($floor(position));
    endfunction

    function automatic bit on_edge(input real moment);
        real halves;
        halves = moment / HALF - $floor(moment / HALF + 0.5);
        return halves < 1e-6 && halves > -1e-6;
    endfunction

    // reference of the controller
    // released counts the rising edges since pd or reset was last seen, hit says one was seen in this clock,
    // and loose frees the switch outputs from a pd edge inside the clock to the next edge
    int         released = 0;
    bit         hit = 1'b1;
    bit         late = 1'b0;
    bit         loose = 1'b0;
    bit         loose_last = 1'b0;
    int         phase = -1;
    int         phase_last = -1;
    logic [9:0] code = '0;
    logic [9:0] code_out = '0;
    real        frame_vin = 0.0;
    bit         frame_noisy = 1'b0;
    bit         noise_on = 1'b0;
    int         withheld = -1;
    int         withheld_clock = -1;
    string      withheld_cause = "";
    real        hold_time = -1.0;

    always @(posedge clk) begin
        if (armed) begin
            // the clock that ends here, as the controller and a reader of drdy take it
            if (drdy === 1'b1) conversions++;
            check(FRAME, drdy === 1'b0 || phase == 15, "drdy flags a code outside c15");
            if (withheld >= 0)
                check(withheld, drdy === 1'b0 && dout === code_out,
                      $sformatf("%s in %s of the frame, yet drdy %b with dout %0d", withheld_cause,
                                clock_name(withheld_clock), drdy, dout));
            if (phase == 15 && (!hit || late)) begin
                check(CODE, drdy === 1'b1 && dout === code_out,
                      $sformatf("drdy %b dout %0d, sar of the decisions %0d", drdy, dout, code_out));
                if (frame_noisy) begin
                    noisy_frames++;
                    if (int'(code_out) != ideal(frame_vin)) noisy_off_ideal++;
                end else begin
                    check(TRANSFER, int'(dout) - ideal(frame_vin) <= 1 && ideal(frame_vin) - int'(dout) <= 1,
                          $sformatf("vin %.6f V gave %0d, ideal %0d", frame_vin, dout, ideal(frame_vin)));
                end
            end
        end

        // decision on trial, taken as the controller takes it
        if (trial(phase) && !hit) code[14 - phase] = cmp;

        if (pd || !rstn) released = 0;
        else if (hit)    released = 1;
        else             released++;

        phase_last = phase;
        phase = released >= WAKE_EDGES ? (released - WAKE_EDGES) % 16 : -1;
        if (phase == 0) begin
            code = '0;
            withheld = -1;
        end
        if (phase == 4) begin
            frame_vin = vin;
            frame_noisy = noise_on;
        end
        if (phase == 15) code_out = code;

        hit = pd || !rstn;
        late = 1'b0;
        loose_last = loose;
        loose = 1'b0;
    end

    // pd in c15 comes after the edge that loaded dout from finished decisions, so that code keeps its drdy
    always @(posedge pd) begin
        late = phase == 15 && !hit && rstn;
        hit = 1'b1;
        loose = 1'b1;
        if (!late) begin
            withheld = POWER_DOWN;
            withheld_clock = phase;
            withheld_cause = "pd";
        end
        #0.01;
        if (armed) check(POWER_DOWN, pda === 1'b1, "pda not raised at once by pd");
    end

    always @(negedge rstn) begin
        hit = 1'b1;
        withheld = RESET;
        withheld_clock = phase;
        withheld_cause = "reset";
        phase = -1;
        code = '0;
        code_out = '0;
        #0.01;
        if (armed) check(RESET, pda === 1'b1 && sample === 1'b1 && phi1 === 1'b1 && phi2 === 1'b1 && lclk === 1'b0
                                && d === '0 && drdy === 1'b0 && dout === '0, "reset did not return to power-down at once");
    end

    // state in each half clock
    task automatic check_state(input bit second);
        string where;
        if (!rstn) begin
            check(RESET, pda === 1'b1 && sample === 1'b1 && phi1 === 1'b1 && phi2 === 1'b1 && lclk === 1'b0
                         && d === '0 && drdy === 1'b0 && dout === '0, "outputs not in power-down under reset");
            return;
        end
        check(FRAME, pda === (hit || released < 2), $sformatf("pda %b, %0d edges after release", pda, released));
        check(FRAME, dout === code_out, $sformatf("dout %0d moved from %0d outside a load", dout, code_out));
        if (loose) return;

        if (second) where = {"the second half of ", clock_name(phase)};
        else        where = {"the first half of ", clock_name(phase)};
        check(FRAME, sample === !trial(phase), $sformatf("sample %b in %s", sample, where));
        check(FRAME, phi1 === phi1_of(phase), $sformatf("phi1 %b in %s", phi1, where));
        if (second)
            check(FRAME, phi2 === phi1_of(phase), $sformatf("phi2 %b in %s", phi2, where));
        else if (!loose_last)
            check(FRAME, phi2 === phi1_of(phase_last), $sformatf("phi2 %b in %s", phi2, where));
        check(FRAME, lclk === (second && trial(phase)), $sformatf("lclk %b in %s", lclk, where));
        if (trial(phase))
            check(TRIAL, d === (code | (10'd1 << (14 - phase))),
                  $sformatf("d %b in %s, trial code %b", d, where, code | (10'd1 << (14 - phase))));
        else
            check(FRAME, d === '0, $sformatf("d %b in %s with no bit on trial", d, where));
        check(FRAME, drdy === (phase == 15), $sformatf("drdy %b in %s", drdy, where));
    endtask

    always @(posedge clk) begin
        #1;
        if (armed) check_state(1'b0);
    end

    always @(negedge clk) begin
        #1;
        if (armed) check_state(1'b1);
    end

    // outputs move only on clock edges, and pda and reset also on their own edge
    always @(sample or phi1 or phi2 or lclk or d or dout or drdy or pda)
        if (armed) check(EDGES, on_edge($realtime) || $realtime == hold_time, "an output moved between clock edges");

    // wake: phi1 falls on c4 of the first frame, so c0 is four edges before it
    int wake_edges = -1;

    always @(posedge clk)
        if (wake_edges >= 0) begin
            wake_edges++;
            if (wake_edges > 40) begin
                check(WAKE, 1'b0, "no frame within 40 clocks of release");
                wake_edges = -1;
            end
        end

    always @(posedge pd or negedge rstn) wake_edges = -1;

    always @(negedge pd or posedge rstn)
        if (!pd && rstn) wake_edges = 0;

    always @(negedge phi1)
        if (armed && wake_edges >= 0) begin
            check(WAKE, wake_edges - 4 == WAKE_EDGES,
                  $sformatf("first frame from rising edge %0d after release, not %0d", wake_edges - 4, WAKE_EDGES));
            check(WAKE, wake_edges - 4 <= WAKE_LIMIT,
                  $sformatf("first frame from rising edge %0d after release, over %0d", wake_edges - 4, WAKE_LIMIT));
            wake_edges = -1;
        end

    // stimulus
    int unsigned state = 32'h1234_5678;

    function automatic real uniform(input real low, input real high);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return low + (high - low) * real'(state >> 8) / 16777216.0;
    endfunction

    task automatic next_clock(input int target);
        do begin
            @(posedge clk);
            #2;
        end while (phase != target);
    endtask

    task automatic set_pd(input logic level);
        hold_time = $realtime;
        pd = level;
    endtask

    task automatic set_rstn(input logic level);
        hold_time = $realtime;
        rstn = level;
    endtask

    task automatic settle();
        next_clock(15);
        next_clock(15);
    endtask

    task automatic report();
        int total = 0;
        for (int kind = 0; kind < KINDS; kind++) begin
            $display("%s checks = %0d, failed %0d", names[kind], checks[kind], failed[kind]);
            total += failed[kind];
            if (checks[kind] == 0) begin
                $display("no %s check was made", names[kind]);
                total++;
            end
        end
        $display("conversions = %0d", conversions);
        $display("noisy frames = %0d, %0d off the ideal code", noisy_frames, noisy_off_ideal);
        if (conversions == 0) begin
            $display("no conversion was seen");
            total++;
        end
        $display("failures = %0d", total);
        $finish;
    endtask

    initial begin
        #1 armed = 1'b1;
        set_rstn(1'b0);
        #199 set_rstn(1'b1);

        // levels across the range and past both references
        for (int step = 0; step <= 40; step++) begin
            next_clock(0);
            vin = 0.58 + 0.84 * real'(step) / 40.0;
        end

        // random levels
        for (int count = 0; count < 24; count++) begin
            next_clock(0);
            vin = uniform(0.6, 1.4);
        end

        // model noise on, so that decisions depart from the textbook ones
        // set through the model's variables rather than +seed, which would make every frame noisy
        next_clock(0);
        dut.seed = NOISE_SEED;
        dut.noise_decision = 1e-3;
        dut.noise_sampled = 0.3e-3;
        dut.noisy = 1'b1;
        noise_on = 1'b1;
        vin = uniform(0.6, 1.4);
        for (int count = 1; count < 24; count++) begin
            next_clock(0);
            vin = uniform(0.6, 1.4);
        end
        next_clock(0);
        dut.noisy = 1'b0;
        noise_on = 1'b0;
        dut.noise_decision = 0.0;
        dut.noise_sampled = 0.0;
        vin = uniform(0.6, 1.4);

        // a short pd pulse in each clock of a frame, in either half
        for (int clock = 0; clock < 16; clock++)
            for (int half = 0; half < 2; half++) begin
                next_clock(0);
                vin = uniform(0.6, 1.4);
                if (clock != 0) next_clock(clock);
                if (half == 0) #10;
                else           #41;
                set_pd(1'b1);
                #12.5 set_pd(1'b0);
                settle();
            end

        // a 1 ns pulse just before the falling edge
        next_clock(9);
        #28 set_pd(1'b1);
        #1 set_pd(1'b0);
        settle();

        // pd held over four edges in mid-frame
        next_clock(7);
        #18 set_pd(1'b1);
        #(4 * 62.5 + 20) set_pd(1'b0);
        settle();

        // pd over the edge that would load dout
        next_clock(14);
        #43 set_pd(1'b1);
        #62.5 set_pd(1'b0);
        settle();

        // pd again during the wake wait
        next_clock(10);
        #10 set_pd(1'b1);
        #12.5 set_pd(1'b0);
        #(5 * 62.5);
        set_pd(1'b1);
        #12.5 set_pd(1'b0);
        settle();

        // reset in mid-frame, over edges and inside one clock
        next_clock(9);
        #18 set_rstn(1'b0);
        #100 set_rstn(1'b1);
        settle();
        next_clock(4);
        #38 set_rstn(1'b0);
        #15 set_rstn(1'b1);
        settle();
        next_clock(15);
        #8 set_rstn(1'b0);
        #15 set_rstn(1'b1);
        settle();

        next_clock(0);
        report();
    end

    // watchdog
    initial begin
        #800us;
        $display("timeout");
        failed[FRAME]++;
        report();
    end

endmodule
