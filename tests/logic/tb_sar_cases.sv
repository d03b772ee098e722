// ------------------------------------------------------------------------------------------------
// tb_sar_cases.sv -- the sequencer's codes against aroquad/sar.py's, decision by decision
// ------------------------------------------------------------------------------------------------
// Reads the case file that aroquad/sar_cases.py writes at run time (+cases=PATH; benches/logic.sh
// writes it into its run folder): for each case the I and Q codes that sar.Search chooses, the
// trials it sets and the three strobes' decisions of each bit. Each case is a calibration of
// cal_sequencer from reset, with load = 0. The comparator gives the case's decisions in the order
// they stand in the file, one a strobe: cmp unknown from cmp_clk's rise, the decision 190 ns later
// (the latch's decision time), held until the next strobe, 1 for 'A above B'.
// Counted as failures:
//   - a case file that is missing, not named by +cases, or garbled: any line off the format that
//     aroquad/sar_cases.py writes (checked by writing each parsed line back and comparing), an
//     unknown vote, a code or trial outside 0..63, a header or end count that does not match, no
//     cases; then no case runs;
//   - a case set that does not cover: a code that the I or the Q search never chooses, an unequal
//     (I, Q) without (Q, I), a strobe position without a lone dissent in both senses;
//   - per case: ti or tq after done other than the file's codes; a connection whose selected code
//     is not the file's trial, or with the other code not at 32 (I search) or at I's chosen code
//     (Q search), or with selq or half wrong; a strobe of the wrong pair; other than three strobes
//     a connection; more or fewer than 36 strobes (decisions requested more or fewer times than
//     the case holds); done not rising within the calibration's length; an output unknown.
// Each failing case prints its line, decisions and both codes; then `failures = N`.
// N_SETTLE and N_START shorten the waits to one period: the search's decisions and codes do not
// depend on them, and tb_cal_sequencer runs the product's waits. A wait of zero periods would wrap
// the sequencer's counter (it loads 4 N - 1 clk cycles), so the bench refuses it.
`timescale 1ns/1ps
`default_nettype none

module tb_sar_cases;

    parameter int N_SETTLE = 1;
    parameter int N_START  = 1;

    localparam int      BITS      = 6;
    localparam int      VOTES     = 3;
    localparam int      STROBES   = 2 * BITS * VOTES;     // 36 decisions a case
    localparam int      MAX_CASES = 4096;
    localparam realtime PERIOD    = 2500.0;               // clk: 400 kHz
    localparam realtime DECIDE    = 190.0;                // comparator decision time
    localparam realtime EPS       = 0.01;
    // arm, begin, wait, 12 bits, switch, finish, release
    localparam int      CAL_CYCLES = 2 + 4 * N_START + 12 * (4 * N_SETTLE + 7) + 3;

    // ---- DUT ----------------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp   = 1'bx;
    logic       load  = 1'b0;
    logic [5:0] ti_in = 6'd0;
    logic [5:0] tq_in = 6'd0;
    wire        mute, selq, cmpen, cmp_clk, half, done;
    wire  [5:0] ti, tq;

    cal_sequencer #(.N_SETTLE(N_SETTLE), .N_START(N_START)) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .load(load), .ti_in(ti_in), .tq_in(tq_in),
        .mute(mute), .selq(selq), .cmpen(cmpen), .cmp_clk(cmp_clk), .half(half),
        .ti(ti), .tq(tq), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---- failures -----------------------------------------------------------------------------
    int failures = 0;
    int failed_cases = 0;
    bit case_failed = 1'b0;

    function automatic void fail(input string what);
        failures++;
        case_failed = 1'b1;
        if (failures <= 60) $display("FAIL at %0t ns: %s", $realtime, what);
    endfunction

    // ---- cases --------------------------------------------------------------------------------
    // per case: codes, trials (connection j at [6j +: 6], I's six then Q's), decisions (strobe k at
    // bit k, I's 18 then Q's), the file's line for the report
    int                n_cases = 0;
    logic [5:0]        want_i [MAX_CASES];
    logic [5:0]        want_q [MAX_CASES];
    logic [6*2*BITS-1:0] trials [MAX_CASES];
    logic [STROBES-1:0] decisions [MAX_CASES];
    string             text [MAX_CASES];
    int                line_no [MAX_CASES];

    function automatic bit in_range(input int v);
        return v >= 0 && v < (1 << BITS);
    endfunction

    // one case line: I code t0..t5 g0..g5 Q code t0..t5 g0..g5; 1 when it parses and is canonical
    function automatic bit parse_case(input string line, input int n);
        int         ci, cq, got;
        int         t [12];
        logic [2:0] g [12];
        string      again;
        got = $sscanf(line, "I %d %d %d %d %d %d %d %b %b %b %b %b %b Q %d %d %d %d %d %d %d %b %b %b %b %b %b",
                      ci, t[0], t[1], t[2], t[3], t[4], t[5], g[0], g[1], g[2], g[3], g[4], g[5],
                      cq, t[6], t[7], t[8], t[9], t[10], t[11], g[6], g[7], g[8], g[9], g[10], g[11]);
        if (got != 26) return 1'b0;
        again = $sformatf("I %0d %0d %0d %0d %0d %0d %0d %03b %03b %03b %03b %03b %03b Q %0d %0d %0d %0d %0d %0d %0d %03b %03b %03b %03b %03b %03b",
                          ci, t[0], t[1], t[2], t[3], t[4], t[5], g[0], g[1], g[2], g[3], g[4], g[5],
                          cq, t[6], t[7], t[8], t[9], t[10], t[11], g[6], g[7], g[8], g[9], g[10], g[11]);
        if (again != line) return 1'b0;
        if (!in_range(ci) || !in_range(cq)) return 1'b0;
        for (int j = 0; j < 12; j++) begin
            if (!in_range(t[j])) return 1'b0;
            if ((^g[j]) === 1'bx) return 1'b0;
        end
        want_i[n] = ci[5:0];
        want_q[n] = cq[5:0];
        for (int j = 0; j < 12; j++) begin
            trials[n][6*j +: 6] = t[j][5:0];
            // group: first strobe on the left (the most significant of the three)
            for (int s = 0; s < VOTES; s++) decisions[n][VOTES*j + s] = g[j][VOTES-1-s];
        end
        return 1'b1;
    endfunction

    // the whole file before any run; 1 when it holds a readable case set
    function automatic bit read_cases(input string path);
        int    fd, got, header = -1, tail = -1, number = 0, count;
        string line, word;
        bit    ok = 1'b1;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("case file %s missing or unreadable", path));
            return 1'b0;
        end
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            if (line.len() > 0 && line[line.len()-1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] == "#") continue;
            if (tail >= 0) begin
                fail($sformatf("case file line %0d after the end line: %s", number, line));
                ok = 1'b0;
            end else if (header < 0) begin
                got = $sscanf(line, "%s %d", word, count);
                if (got != 2 || word != "cases" || line != $sformatf("cases %0d", count) || count < 1 || count > MAX_CASES) begin
                    fail($sformatf("case file line %0d: not a header 'cases N' (N 1..%0d): %s", number, MAX_CASES, line));
                    ok = 1'b0;
                    break;
                end
                header = count;
            end else if (line.len() >= 4 && line.substr(0, 3) == "end ") begin
                got = $sscanf(line, "end %d", count);
                if (got != 1 || line != $sformatf("end %0d", count) || count != header || n_cases != header) begin
                    fail($sformatf("case file line %0d: '%s' after %0d cases of %0d", number, line, n_cases, header));
                    ok = 1'b0;
                end
                tail = count;
            end else if (n_cases >= header) begin
                fail($sformatf("case file line %0d: more cases than the header's %0d", number, header));
                ok = 1'b0;
            end else if (!parse_case(line, n_cases)) begin
                fail($sformatf("case file line %0d garbled: %s", number, line));
                ok = 1'b0;
            end else begin
                text[n_cases] = line;
                line_no[n_cases] = number;
                n_cases++;
            end
        end
        $fclose(fd);
        if (header < 0) begin
            fail("case file: no header");
            ok = 1'b0;
        end else if (tail < 0) begin
            fail($sformatf("case file: no end line after %0d cases of %0d", n_cases, header));
            ok = 1'b0;
        end
        return ok;
    endfunction

    // every code chosen by both pairs, each unequal pair in both orders, lone dissents at every
    // strobe position in both senses
    task automatic check_cover();
        bit seen [64][64];
        bit code_i [64], code_q [64];
        bit lone [VOTES][2];
        int unequal = 0;
        logic [2:0] g;
        for (int a = 0; a < 64; a++) begin
            code_i[a] = 1'b0;
            code_q[a] = 1'b0;
            for (int b = 0; b < 64; b++) seen[a][b] = 1'b0;
        end
        for (int p = 0; p < VOTES; p++) begin lone[p][0] = 1'b0; lone[p][1] = 1'b0; end
        for (int n = 0; n < n_cases; n++) begin
            seen[want_i[n]][want_q[n]] = 1'b1;
            code_i[want_i[n]] = 1'b1;
            code_q[want_q[n]] = 1'b1;
            for (int j = 0; j < 2 * BITS; j++) begin
                g = decisions[n][VOTES*j +: VOTES];
                for (int p = 0; p < VOTES; p++)
                    if (g == (3'b001 << p)) lone[p][1] = 1'b1;
                    else if (g == ~(3'b001 << p)) lone[p][0] = 1'b1;
            end
        end
        for (int a = 0; a < 64; a++) begin
            if (!code_i[a]) fail($sformatf("cover: the I search never chooses code %0d", a));
            if (!code_q[a]) fail($sformatf("cover: the Q search never chooses code %0d", a));
            for (int b = 0; b < 64; b++)
                if (a != b && seen[a][b]) begin
                    unequal++;
                    if (!seen[b][a]) fail($sformatf("cover: (I, Q) = (%0d, %0d) without (%0d, %0d)", a, b, b, a));
                end
        end
        if (unequal == 0) fail("cover: no case with unequal codes");
        for (int p = 0; p < VOTES; p++) begin
            if (!lone[p][1]) fail($sformatf("cover: no lone 'above' at strobe %0d", p));
            if (!lone[p][0]) fail($sformatf("cover: no lone 'not above' at strobe %0d", p));
        end
    endtask

    // ---- comparator and monitors --------------------------------------------------------------
    int cur = -1;            // case under way, -1 between cases
    int strobes = 0;         // strobes of this case
    int connections = 0;     // connections of this case
    int strobes_conn = 0;    // strobes of this connection

    always @(posedge cmp_clk) if (rst_n === 1'b1 && cur >= 0) begin
        logic decision;
        int   k;
        k = strobes;
        strobes++;
        strobes_conn++;
        if (k >= STROBES) begin
            fail($sformatf("case line %0d: strobe %0d, the case holds %0d decisions", line_no[cur], k + 1, STROBES));
            decision = 1'bx;
        end else begin
            if (selq !== (k >= STROBES / 2)) fail($sformatf("case line %0d: strobe %0d with selq = %b", line_no[cur], k + 1, selq));
            decision = decisions[cur][k];
        end
        cmp = 1'bx;
        #(DECIDE) cmp = decision;
    end

    always @(posedge cmpen) if (rst_n === 1'b1 && cur >= 0) begin
        int   j;
        logic [5:0] own, other, want_other;
        j = connections;
        connections++;
        strobes_conn = 0;
        #(EPS);
        if (j >= 2 * BITS) fail($sformatf("case line %0d: connection %0d, the search has %0d", line_no[cur], j + 1, 2 * BITS));
        else begin
            own        = (j < BITS) ? ti : tq;
            other      = (j < BITS) ? tq : ti;
            want_other = (j < BITS) ? 6'd32 : want_i[cur];
            if (selq !== (j >= BITS) || half !== 1'b1)
                fail($sformatf("case line %0d: connection %0d with selq %b half %b", line_no[cur], j + 1, selq, half));
            if (own !== trials[cur][6*j +: 6])
                fail($sformatf("case line %0d: connection %0d tries %s code %0d, sar.py %0d",
                               line_no[cur], j + 1, (j < BITS) ? "I" : "Q", own, trials[cur][6*j +: 6]));
            if (other !== want_other)
                fail($sformatf("case line %0d: connection %0d with the other code at %0d, not %0d",
                               line_no[cur], j + 1, other, want_other));
        end
    end

    always @(negedge cmpen) if (rst_n === 1'b1 && cur >= 0)
        if (strobes_conn != VOTES) fail($sformatf("case line %0d: %0d strobes in connection %0d, not %0d",
                                                  line_no[cur], strobes_conn, connections, VOTES));

    always @(negedge clk) if (rst_n === 1'b1 && cur >= 0 && (^{mute, selq, cmpen, cmp_clk, half, ti, tq, done}) === 1'bx)
        fail($sformatf("case line %0d: unknown output", line_no[cur]));

    // ---- one case -----------------------------------------------------------------------------
    function automatic string votes_text(input int n, input int first);
        string s = "";
        for (int j = first; j < first + BITS; j++) begin
            for (int v = 0; v < VOTES; v++) s = {s, decisions[n][VOTES*j + v] ? "1" : "0"};
            if (j != first + BITS - 1) s = {s, " "};
        end
        return s;
    endfunction

    task automatic run_case(input int n);
        int cycles;
        rst_n = 1'b0;
        cmp = 1'bx;                     // the comparator's latch after power-up
        #(EPS);
        cur = n;
        strobes = 0;
        connections = 0;
        case_failed = 1'b0;
        repeat (2) @(posedge clk);
        #(0.37 * PERIOD);
        rst_n = 1'b1;
        for (cycles = 0; cycles < CAL_CYCLES + 2 && done !== 1'b1; cycles++) @(posedge clk);
        if (done !== 1'b1) fail($sformatf("case line %0d: done never rose", line_no[n]));
        repeat (8) @(posedge clk);      // strobes after done would count
        #(EPS);
        if (strobes != STROBES || connections != 2 * BITS)
            fail($sformatf("case line %0d: %0d decisions requested in %0d connections, the case holds %0d in %0d",
                           line_no[n], strobes, connections, STROBES, 2 * BITS));
        if (ti !== want_i[n] || tq !== want_q[n])
            fail($sformatf("case line %0d: codes I %0d Q %0d, sar.py I %0d Q %0d; decisions I %s, Q %s",
                           line_no[n], ti, tq, want_i[n], want_q[n], votes_text(n, 0), votes_text(n, BITS)));
        if (case_failed) failed_cases++;
        cur = -1;
    endtask

    // ---- run ----------------------------------------------------------------------------------
    string path;
    int    fails_before;

    initial begin
        $timeformat(-9, 1, "", 0);
        if (N_SETTLE < 1 || N_START < 1)
            fail($sformatf("N_SETTLE %0d, N_START %0d: a wait of zero periods wraps the sequencer's counter", N_SETTLE, N_START));
        else if (!$value$plusargs("cases=%s", path))
            fail("no case file named (+cases=PATH)");
        else if (read_cases(path)) begin
            fails_before = failures;
            check_cover();
            $display("cover: %0d cases, %0d failures", n_cases, failures - fails_before);
            fails_before = failures;
            for (int n = 0; n < n_cases; n++) run_case(n);
            $display("cases: %0d runs, %0d cases failed, %0d failures", n_cases, failed_cases, failures - fails_before);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
