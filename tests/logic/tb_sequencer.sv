`timescale 1ns/1ps

module tb_sequencer;
    localparam real T = 20.0;

    logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, fire = 1'b0, cmp = 1'b0;
    logic [2:0] code = 3'd6;
    wire        m1, m1_rec, m2, m3_off, m4_set, m4_keep, strobe;
    wire        ref_en, ref_hold, ready, calibrated;
    wire        dsel;
    wire [3:0]  trim;

    sequencer dut (
        .clk, .rst_n, .enable, .fire, .code, .cmp,
        .m1, .m1_rec, .dsel, .m2, .m3_off, .m4_set, .m4_keep, .strobe,
        .ref_en, .ref_hold, .ready, .calibrated, .trim
    );

    always #(T/2) clk = ~clk;           // rising edges at 10, 30, 50 ... ns

    integer n_pass = 0, n_fail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int clampk(input logic [2:0] c);
        return (c < 2) ? 2 : (c > 6) ? 6 : int'(c);
    endfunction

    function automatic int trim_ns(input logic [3:0] t);
        return 40*t[3] + 20*t[2] + 10*t[1] + 5*t[0];
    endfunction

    // whole clocks of recycle before the clamp
    function automatic int whole_recycle(input int k, input logic [3:0] t);
        return k - 1 - 2*t[3] - t[2];
    endfunction

    // lossy LC model of one pulse
    localparam real VBAT         = 3.6;
    localparam real INDUCTANCE   = 27.0e-6;
    localparam real Q_INDUCTOR   = 16.0;
    localparam real CAPACITANCE  = 120.0e-12;
    localparam real R_SWITCH     = 2.8;
    localparam real R_BATTERY    = 0.1;
    localparam real FINE_DELAY   = 5.0;      // ns added by the delay cell while dsel is high
    localparam real DRIVER_DELAY = 3.0;      // ns, release of M1 later than its turn-on
    localparam real THRESHOLD    = 0.1e-3;   // A, residual read as too short above this

    // model variant in force
    real vbat = VBAT, inductance = INDUCTANCE, driver_delay = DRIVER_DELAY;

    // the inductor loss follows from its Q at resonance with the transducer, and every phase
    // uses the same loop resistance of two closed switches and the battery
    function automatic real loop_resistance(input real l);
        return $sqrt(l / CAPACITANCE) / Q_INDUCTOR + 2.0 * R_SWITCH + R_BATTERY;
    endfunction

    // inductor current at the release of M1, positive while still flowing back to the battery
    function automatic real residual(input real charge_ns, input real transfer_ns,
                                     input real recycle_ns, input real v, input real l,
                                     input real delay_ns);
        real r, tau, drive, i1, alpha, wd, t, j0, tr;
        r     = loop_resistance(l);
        tau   = l / r;
        drive = v / r;

        // charge from the battery
        i1 = drive * (1.0 - $exp(-charge_ns * 1.0e-9 / tau));

        // transfer, capacitor from 0 V
        alpha = r / (2.0 * l);
        wd    = $sqrt(1.0 / (l * CAPACITANCE) - alpha * alpha);
        t     = transfer_ns * 1.0e-9;
        j0    = -i1 * $exp(-alpha * t) * ($cos(wd * t) - alpha / wd * $sin(wd * t));

        // recycle into the battery
        if (recycle_ns <= 0.0) return j0;
        tr = (recycle_ns + delay_ns) * 1.0e-9;
        return (j0 + drive) * $exp(-tr / tau) - drive;
    endfunction

    // recycle in ns with the tail and the fine delay, none when no whole clock is left
    function automatic real recycle_time(input int k, input logic [3:0] t);
        if (whole_recycle(k, t) < 1) return 0.0;
        return (k - 1) * T + T / 2 + FINE_DELAY - trim_ns(t);
    endfunction

    function automatic real model_residual(input int k, input logic [3:0] t);
        return residual(k * T, 9 * T, recycle_time(k, t), vbat, inductance, driver_delay);
    endfunction

    // largest trim that leaves a recycle at code k and that the comparator reads as not too short
    function automatic int best_trim(input int k);
        int found = 0;
        for (int t = 0; t < 16; t++)
            if (whole_recycle(k, t[3:0]) >= 1 && model_residual(k, t[3:0]) <= THRESHOLD
                && trim_ns(t[3:0]) > found)
                found = trim_ns(t[3:0]);
        return found;
    endfunction

    task automatic use_variant(input real v, input real l, input real delay_ns);
        vbat         = v;
        inductance   = l;
        driver_delay = delay_ns;
    endtask

    // comparator model
    // clocked once the window is open and M1 is off, it reads too long (0) when no release
    // of M1 came before in the pulse, because lin then still sits at ground behind M2, and
    // otherwise too short (1) when the residual from the phase lengths is above the threshold
    bit  transfer_seen = 1'b0, recycled = 1'b0;
    int  windows = 0, comparator_clocks = 0;
    wire m1_any = m1 | m1_rec;
    wire cmp_clock = strobe & ~m1_any;

    // phase lengths of the pulse in progress, sampled after every clock edge
    bit  metering = 1'b0, metered_transfer = 1'b0;
    real charge_ns = 0.0, transfer_ns = 0.0, recycle_ns = 0.0;

    always @(clk) begin : phase_meter
        #2;
        if (!ref_hold) begin
            metering = 1'b0;
        end else begin
            if (!metering) begin
                metering         = 1'b1;
                metered_transfer = 1'b0;
                charge_ns        = 0.0;
                transfer_ns      = 0.0;
                recycle_ns       = 0.0;
            end
            if (m2) begin
                metered_transfer = 1'b1;
                transfer_ns += T / 2;
            end else if (m1_any) begin
                if (metered_transfer) recycle_ns += T / 2;
                else                  charge_ns  += T / 2;
            end
        end
    end

    always @(posedge m2) if (ref_hold) transfer_seen = 1'b1;
    always @(posedge m1_any) if (ref_hold && transfer_seen) recycled = 1'b1;
    always @(posedge strobe) begin
        windows++;
        check(recycled, "strobe window opens after a release of M1");
    end
    always @(posedge cmp_clock) begin
        real released;
        comparator_clocks++;
        released = recycle_ns + (dsel ? FINE_DELAY : 0.0);
        cmp <= recycled && residual(charge_ns, transfer_ns, released, vbat, inductance,
                                    driver_delay) > THRESHOLD;
    end

    // monitor of the phase table, checked at every clock
    integer     n = -1;                 // clock number in the pulse, -1 idle
    integer     kk;                     // code of the pulse
    logic [3:0] tif;                    // trim in force
    integer     pulses = 0;             // pulses started
    realtime    t_edge0;                // time of the last edge 0
    logic [3:0] trims[$];               // trim in force of each pulse
    bit         expect_ready_back = 1'b1;
    bit         forced_trim = 1'b0;     // trim register forced to a trim with no recycle

    task automatic model(input integer i, input integer k, input logic [3:0] t,
                         output logic [6:0] o);
        integer R;
        R = whole_recycle(k, t);
        if (R < 0) R = 0;
        o[6] = (i < k) || (i >= k+9 && i < k+9+R);   // m1
        // m1_rec, with its half-clock tail while trim bit 1 is clear
        o[5] = (i >= k+9 && i < k+9+R) || (R > 0 && !t[1] && i == k+9+R);
        o[4] = (i >= k && i <= k+8);                  // m2
        o[3] = (i >= k && i <= k+8);                  // m3_off
        o[2] = (i == k-2);                            // m4_set
        o[1] = (i >= k-2 && i <= k+9);                // m4_keep
        o[0] = (R > 0 && i >= k+9+R && i <= 2*k+9);   // strobe window
    endtask

    // reference search
    // bits are tried from 40 ns down, one a pulse, skipping a bit that would leave no whole
    // clock of recycle, and a code change or a new enable starts it again
    bit         search_started = 1'b0, search_done = 1'b0;
    integer     search_k = 0, search_next = 3, search_bit = -1;
    logic [3:0] search_kept = 4'b0000;
    logic [3:0] search_trim;

    task automatic search_reset();
        search_started = 1'b0;
        search_done    = 1'b0;
        search_kept    = 4'b0000;
        search_next    = 3;
        search_bit     = -1;
    endtask

    task automatic search_start(input integer k);
        if (!search_started || k != search_k) begin
            search_reset();
            search_started = 1'b1;
            search_k       = k;
        end
        search_bit = -1;
        if (!search_done)
            for (int b = search_next; b >= 0 && search_bit < 0; b--)
                if (whole_recycle(k, search_kept | (4'b0001 << b)) >= 1) search_bit = b;
        search_trim = (search_bit >= 0) ? (search_kept | (4'b0001 << search_bit)) : search_kept;
    endtask

    task automatic search_decide(input integer k, input logic answer);
        if (search_bit >= 0) begin
            if (!answer) search_kept = search_kept | (4'b0001 << search_bit);
            search_next = search_bit - 1;
            search_done = 1'b1;
            for (int b = search_next; b >= 0; b--)
                if (whole_recycle(k, search_kept | (4'b0001 << b)) >= 1) search_done = 1'b0;
            search_bit = -1;
        end
    endtask

    always @(posedge clk) begin : monitor
        logic [6:0] exp_o, got;
        #1;
        if (rst_n) begin
            got = {m1, m1_rec, m2, m3_off, m4_set, m4_keep, strobe};
            if (n < 0 && ref_hold) begin
                n = 0;
                kk = clampk(code);
                tif = trim;
                pulses++;
                t_edge0 = $realtime - 1;
                trims.push_back(trim);
                transfer_seen = 1'b0;
                recycled = 1'b0;
                windows = 0;
                comparator_clocks = 0;
                check(!ready, "ready drops at edge 0");
                search_start(kk);
                if (!forced_trim) begin
                    if (trim !== search_trim)
                        $display("  code %0d trim %b, search expects %b", kk, trim, search_trim);
                    check(trim === search_trim, "trim under test");
                    check(whole_recycle(kk, trim) >= 1, "at least one whole clock of recycle");
                end
            end else if (n >= 0) begin
                n++;
            end
            if (n >= 0 && n == 2*kk + 11) begin
                check(!ref_hold, "ref_hold falls at edge 2k+11");
                check(got == 7'd0, "outputs idle after the pulse");
                if (expect_ready_back)
                    check(ready, "ready returns at edge 2k+11");
                n = -1;
            end else if (n >= 0) begin
                model(n, kk, tif, exp_o);
                if (got !== exp_o)
                    $display("  clock %0d code %0d trim %b: got %b expected %b", n, kk, tif, got, exp_o);
                check(got === exp_o, "phase outputs");
                check(ref_hold && !ready, "ref_hold 1 and ready 0 during the pulse");
                if (n <= 2*kk + 9 && n > 0)
                    check(trim === tif, "trim steady until the decision");
                if (n == 2*kk + 10) begin
                    if (forced_trim)
                        check(!recycled && windows == 0 && comparator_clocks == 0,
                              "no window and no comparator clock without a recycle");
                    else
                        check(recycled && windows == 1 && comparator_clocks == 1,
                              "one window and one comparator clock after a release in every pulse");
                    search_decide(kk, cmp);
                end
            end else begin
                check(got == 7'd0 && !ref_hold, "idle outputs");
            end
            check(dsel === ~trim[0], "dsel = ~trim[0]");
            if (!ref_en) begin
                check(!ready && !ref_hold && trim == 0 && !calibrated,
                      "disabled: ready, ref_hold, trim, calibrated at 0");
                search_reset();
            end
            check(calibrated === search_done, "calibrated exactly when the search has finished");
        end else begin
            search_reset();
        end
    end

    // the tail of m1_rec ends on the falling edge
    always @(negedge clk) begin : half_monitor
        integer R;
        #1;
        if (rst_n && n >= 0 && n < 2*kk + 11) begin
            R = whole_recycle(kk, tif);
            if (R < 0) R = 0;
            check(m1_rec === (n >= kk+9 && n < kk+9+R), "m1_rec low half a clock after its tail");
        end
    end

    // stimulus
    task automatic strobe_at(input realtime t);   // absolute time, 60 ns wide
        if (t > $realtime) #(t - $realtime);
        fire = 1'b1;
        #60 fire = 1'b0;
    endtask

    // count strobes, spacing clocks apart, the first at phase ns after a rising edge
    task automatic train(input integer count, input integer spacing, input real phase);
        realtime t0;
        @(posedge clk);
        t0 = $realtime + 2*T + phase;
        for (int i = 0; i < count; i++) strobe_at(t0 + i*spacing*T);
        #(40*T);
    endtask

    task automatic do_enable(input real phase, output realtime t_ready);
        realtime t_en;
        @(posedge clk);
        #(phase) enable = 1'b1;
        t_en = $realtime;
        @(posedge ready);
        t_ready = $realtime - t_en;
        #(3*T);
    endtask

    task automatic do_disable();
        enable = 1'b0;
        #(6*T);
    endtask

    function automatic string trim_list();
        string text = "";
        foreach (trims[i]) text = {text, $sformatf(" %b", trims[i])};
        return text;
    endfunction

    real phases[8] = '{0.3, 2.5, 6.0, 9.7, 10.3, 13.0, 17.5, 19.8};
    real phase_inductances[8] = '{14.0e-6, 15.0e-6, 16.0e-6, 17.0e-6, 18.0e-6, 20.0e-6, 23.0e-6, 27.0e-6};
    real batteries[3] = '{3.0, 3.6, 4.2};
    bit  covered[2:6][16];

    initial begin : main
        realtime tr, tl;
        integer p0, R, expected, runs, pairs;
        logic [3:0] tt;

        // reset values, with no initial values in the RTL
        #(3*T + 3);
        check({m1, m1_rec, m2, m3_off, m4_set, m4_keep, strobe, ref_en, ref_hold,
               ready, calibrated} === 11'd0 && trim === 4'd0 && dsel === 1'b1,
              "reset values");
        #(2.3) rst_n = 1'b1;
        #(5*T);
        check(!ref_en && !ready, "disabled after reset");

        // enable to ready at several phases
        foreach (phases[i]) begin
            do_enable(phases[i], tr);
            $display("enable phase %4.1f ns: enable to ready %0.1f ns", phases[i], tr);
            check(tr >= 659.0 && tr <= 681.0 && tr < 1000.0, "enable to ready 660..680 ns");
            check(ref_en, "ref_en after enable");
            do_disable();
        end

        // strobes 25 clocks apart at code 6 and many phases, a new search each
        code = 3'd6;
        foreach (phases[i]) begin
            use_variant(VBAT, phase_inductances[i], DRIVER_DELAY);
            expected = best_trim(6);
            do_enable(phases[i], tr);
            p0 = pulses;
            trims.delete();
            train(5, 25, phases[i]);
            check(pulses - p0 == 5, $sformatf("5 strobes 25 clocks apart, phase %0.1f: 5 pulses", phases[i]));
            check(trims.size() == 5 && trims[0] == 4'b1000, "pulse 1 tests 40 ns");
            check(calibrated, "calibrated after 4 pulses");
            check(trim_ns(trim) == expected,
                  $sformatf("search converges: %0.1f uH best %0d ns trim %b", inductance * 1.0e6, expected, trim));
            if (trims.size() == 5) check(trims[4] == trim, "fifth pulse uses the final trim");
            do_disable();
        end

        // inductors from 12 to 40 uH, each at three driver delays with the battery voltage in
        // turn, at codes 2 to 6 and at the clamped codes with the middle delay
        runs = 0;
        for (int c = 0; c < 8; c++)
            for (int step = 0; step <= 56; step++)
                for (int d = 0; d < 3; d++) begin
                    if ((c < 2 || c > 6) && d != 1) continue;
                    use_variant(batteries[(step + d) % 3], (12.0 + 0.5 * step) * 1.0e-6, 1.0 + 2.0 * d);
                    code = c[2:0];
                    expected = best_trim(clampk(code));
                    covered[clampk(code)][expected / 5] = 1'b1;
                    runs++;
                    do_enable(4.0, tr);
                    trims.delete();
                    train(5, 25, 7.0);
                    check(trims.size() == 5, "5 pulses");
                    check(calibrated && trim_ns(trim) == expected,
                          $sformatf("search code %0d, %0.1f V %0.1f uH %0.1f ns: best %0d ns, trim %b, pulses%s",
                                    c, vbat, inductance * 1.0e6, driver_delay, expected, trim, trim_list()));
                    if (trims.size() == 5) check(trims[4] == trim, "fifth pulse uses the final trim");
                    do_disable();
                end
        pairs = 0;
        for (int k = 2; k <= 6; k++)
            for (int t = 0; t < 16; t++)
                if (covered[k][t]) pairs++;
        $display("model sweep: %0d searches, %0d pairs of code and best trim", runs, pairs);

        // spacing: 23 clocks refused, 24 accepted at code 6
        code = 3'd6;
        use_variant(VBAT, INDUCTANCE, DRIVER_DELAY);
        do_enable(3.0, tr);
        p0 = pulses;  train(2, 23, 11.0);
        check(pulses - p0 == 1, "strobe 23 clocks after the previous one is ignored");
        p0 = pulses;  train(2, 24, 11.0);
        check(pulses - p0 == 2, "strobes 24 clocks apart both start a pulse");

        // strobe inside a pulse ignored, the next one accepted
        p0 = pulses;  train(2, 10, 5.0);
        check(pulses - p0 == 1, "strobe inside a pulse ignored");
        do_disable();

        // a strobe together with enable low starts no pulse
        do_enable(3.0, tr);
        p0 = pulses;
        @(posedge clk); #4.0 enable = 1'b0; fire = 1'b1;
        #(60) fire = 1'b0;
        #(40*T);
        check(pulses == p0 && !ref_en, "strobe together with enable low is ignored");

        // strobes during warm-up are ignored
        p0 = pulses;
        @(posedge clk); #3 enable = 1'b1;
        #(10*T) strobe_at($realtime + 1.0);
        #(10*T);
        check(pulses == p0 && !ready, "strobe during warm-up ignored");
        @(posedge ready); #(T);

        // a code change restarts the search at the next pulse, 0 after 2 does not
        // a 15 uH inductor keeps 40 ns at code 4 and the whole reachable trim at codes 2 and 3
        code = 3'd6;
        use_variant(VBAT, 15.0e-6, DRIVER_DELAY);
        trims.delete();
        train(5, 25, 8.0);
        check(calibrated && trim_ns(trim) == best_trim(6), "calibrated at code 6");
        code = 3'd4;  #(5*T);
        check(calibrated && trim_ns(trim) == best_trim(6), "code change acts only at the next pulse");
        trims.delete();
        train(1, 25, 8.0);
        check(trims[0] == 4'b1000 && !calibrated, "code change restarts the search");
        train(2, 25, 8.0);
        check(calibrated && trim == 4'b1010 && trim_ns(trim) == best_trim(4)
              && trims[1] == 4'b1010 && trims[2] == 4'b1011,
              $sformatf("code 4 skips 20 ns after a kept 40 ns:%s", trim_list()));
        code = 3'd2;
        trims.delete();
        train(1, 25, 8.0);
        check(trims[0] == 4'b0010 && !calibrated, "code 2 restarts at 10 ns");
        train(1, 25, 8.0);
        check(calibrated && trims[1] == 4'b0011 && trim == 4'b0011 && trim_ns(trim) == best_trim(2),
              $sformatf("code 2 calibrated after two pulses:%s", trim_list()));
        train(3, 25, 8.0);
        check(calibrated && trim == 4'b0011, "code 2 stays calibrated");
        code = 3'd0;
        trims.delete();
        train(1, 25, 8.0);
        check(trims[0] == 4'b0011 && calibrated, "code 0 = code 2: no restart");

        // a trim with no recycle, which the search never sets, still opens no window
        @(negedge clk);
        force dut.trim_q = 4'b1111;
        @(negedge clk);
        release dut.trim_q;
        forced_trim = 1'b1;
        trims.delete();
        train(1, 25, 8.0);
        forced_trim = 1'b0;
        check(trims.size() == 1 && trims[0] == 4'b1111, "pulse with the forced trim");
        code = 3'd3;
        trims.delete();
        train(4, 25, 8.0);
        check(calibrated && trims[0] == 4'b0100 && trims[2] == 4'b0111 && trim == 4'b0111
              && trim_ns(trim) == best_trim(3),
              $sformatf("code 3 restarts at 20 ns:%s", trim_list()));
        code = 3'd7;
        trims.delete();
        train(1, 25, 8.0);
        check(trims[0] == 4'b1000 && !calibrated, "code 7 (= 6) restarts the search");

        // enable low during a pulse: the pulse completes, then disabled
        code = 3'd6;
        train(4, 25, 8.0);
        check(calibrated, "calibrated before the disable test");
        expect_ready_back = 1'b0;
        @(posedge clk); #3.0 fire = 1'b1;
        @(posedge ref_hold); #(5*T) enable = 1'b0; fire = 1'b0;
        @(negedge ref_hold);
        tl = $realtime;
        #(3*T);
        check(!ready && !ref_en && trim == 0 && !calibrated && dsel == 1'b1,
              "disabled after the pulse in progress");
        expect_ready_back = 1'b1;

        // enable low and high again inside a pulse still restarts the search
        do_enable(1.0, tr);
        use_variant(VBAT, INDUCTANCE, DRIVER_DELAY);
        train(5, 25, 8.0);
        check(calibrated && trim_ns(trim) == best_trim(6), "search after re-enable");
        expect_ready_back = 1'b0;
        @(posedge clk); #3.0 fire = 1'b1;
        @(posedge ref_hold); #(4*T) enable = 1'b0; fire = 1'b0;
        #(4*T) enable = 1'b1;
        @(negedge ref_hold); #(3*T);
        check(!ready && trim == 0 && !calibrated, "enable bounce inside a pulse restarts");
        expect_ready_back = 1'b1;
        @(posedge ready);
        trims.delete();
        train(1, 25, 8.0);
        check(trims[0] == 4'b1000, "search restarted after the bounce");

        // reset during a pulse: everything idle at once
        @(posedge clk); #3.0 fire = 1'b1;
        @(posedge ref_hold); #(7*T + 5) fire = 1'b0;
        check(m2 && m3_off, "in transfer before reset");
        rst_n = 1'b0;
        #0.5;
        check({m1, m1_rec, m2, m3_off, m4_set, m4_keep, strobe, ref_en, ref_hold,
               ready, calibrated} === 11'd0 && trim === 4'd0 && dsel === 1'b1,
              "reset during a pulse: all idle at once");
        n = -1;
        #(3*T) rst_n = 1'b1;
        tl = $realtime;

        // enable is still high and comes back through both synchronisers and the warm-up
        #(T);
        check(!ref_en && !ready && !ref_hold, "just after reset: still disabled");
        @(posedge ready);
        $display("reset release to ready with enable high: %0.1f ns", $realtime - tl);
        check($realtime - tl > 32*T && $realtime - tl < 1000.0, "ready after reset with enable high");

        // recycle of 20R ns, the 10 ns tail and 5 + 5*dsel ns equals 20k - trim wherever R >= 1
        for (int k = 2; k <= 6; k++)
            for (int t = 0; t < 16; t++) begin
                tt = t[3:0];
                R  = whole_recycle(k, tt);
                if (R >= 1)
                    check(R*20 + 10*(1 - tt[1]) + 5 + 5*(1 - tt[0]) == 20*k - trim_ns(tt),
                          "recycle length identity");
            end

        $display("pulses started: %0d", pulses);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $finish(0);
    end

    initial begin
        #20ms;
        $display("timeout");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $fatal(1, "sequencer testbench timed out");
    end
endmodule
