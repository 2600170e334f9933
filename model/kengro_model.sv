`timescale 1ns / 1fs

// Real-number model of the analog macro. Transition k of the ring (k >= 1,
// the reset state being fine code 0) falls at
//   t_k = origin + (k + skew[k mod 8] + bend[k]) * period[code] / 8
// and the latched state is that of every phase at the freeze.
module kengro_model (
    input  logic       hit,
    input  logic       stop,
    input  logic       arm,
    input  logic       cal_mode,
    input  logic       cal_start,
    input  logic       cal_stop,
    input  logic       clear,
    input  logic [5:0] code,
    output logic [7:0] q,
    output logic [7:0] count,
    output logic       ovf,
    output logic       strobe,
    output logic       valid
);

    localparam int Codes = 64;
    localparam int Phases = 8;
    localparam int MaxBend = 4096;
    localparam logic [7:0] ResetState = 8'b1110_0001;

    // parameter table
    localparam int Scalars = 9;

    real period [Codes];
    real skew [Phases];
    real bend [MaxBend + 1];
    real scalar [Scalars];
    bit  period_seen [Codes];
    bit  skew_seen [Phases];
    bit  bend_seen [MaxBend + 1];
    bit  scalar_seen [Scalars];
    int  bend_count;

    function automatic int scalar_index(input string name);
        string names [Scalars];
        names = '{"bend_count", "start_latency_hit", "start_latency_cal", "stop_latency_stop",
                  "stop_latency_cal", "freeze_to_sample", "freeze_to_strobe", "freeze_to_reset",
                  "freeze_to_ready"};
        for (int i = 0; i < Scalars; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    real start_latency_hit;
    real start_latency_cal;
    real stop_latency_stop;
    real stop_latency_cal;
    real freeze_to_sample;
    real freeze_to_strobe;
    real freeze_to_reset;
    real freeze_to_ready;

    initial begin
        string path;
        string line;
        string name;
        string extra;
        int    file;
        int    index;
        int    fields;
        int    line_number;
        int    slot;
        bit    repeated;
        real   value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "kengro_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kengro_model: cannot open %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number += 1;
            name = "";
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            extra = "";
            fields = $sscanf(line, "%s %d %f %s", name, index, value, extra);
            if (fields != 3)
                $fatal(1, "kengro_model: %s line %0d is not 'name index value': %s", path, line_number, line);

            repeated = 0;
            slot = scalar_index(name);
            if (name == "period" && index >= 0 && index < Codes) begin
                repeated = period_seen[index];
                period[index] = value;
                period_seen[index] = 1;
            end else if (name == "skew" && index >= 0 && index < Phases) begin
                repeated = skew_seen[index];
                skew[index] = value;
                skew_seen[index] = 1;
            end else if (name == "bend" && index >= 1 && index <= MaxBend) begin
                repeated = bend_seen[index];
                bend[index] = value;
                bend_seen[index] = 1;
            end else if (slot >= 0 && index == 0) begin
                repeated = scalar_seen[slot];
                scalar[slot] = value;
                scalar_seen[slot] = 1;
            end else begin
                $fatal(1, "kengro_model: %s line %0d has no place: %s", path, line_number, line);
            end
            if (repeated)
                $fatal(1, "kengro_model: %s line %0d repeats %s %0d", path, line_number, name, index);
        end
        $fclose(file);

        for (int c = 0; c < Codes; c++)
            if (!period_seen[c] || period[c] <= 0.0)
                $fatal(1, "kengro_model: %s has no positive period %0d", path, c);
        for (int j = 0; j < Phases; j++)
            if (!skew_seen[j])
                $fatal(1, "kengro_model: %s has no skew %0d", path, j);
        for (int i = 0; i < Scalars; i++)
            if (!scalar_seen[i])
                $fatal(1, "kengro_model: %s lacks scalar entry %0d (bend_count, latencies, delays)", path, i);
        if (scalar[0] < 0.0 || scalar[0] > MaxBend || scalar[0] != $floor(scalar[0]))
            $fatal(1, "kengro_model: bend_count %f is not a count up to %0d", scalar[0], MaxBend);
        bend_count        = $rtoi(scalar[0]);
        start_latency_hit = scalar[1];
        start_latency_cal = scalar[2];
        stop_latency_stop = scalar[3];
        stop_latency_cal  = scalar[4];
        freeze_to_sample  = scalar[5];
        freeze_to_strobe  = scalar[6];
        freeze_to_reset   = scalar[7];
        freeze_to_ready   = scalar[8];
        for (int k = 1; k <= MaxBend; k++)
            if (bend_seen[k] != (k <= bend_count))
                $fatal(1, "kengro_model: %s must give bend 1 to %0d and no other, bend %0d", path, bend_count, k);
        if (!(0.0 <= freeze_to_sample && freeze_to_sample < freeze_to_strobe
              && freeze_to_strobe < freeze_to_reset && freeze_to_reset < freeze_to_ready))
            $fatal(1, "kengro_model: the sequence after the freeze is out of order");
    end

    // ring
    logic started;
    logic stopped;
    int   epoch;
    real  origin;
    int   run_code;

    function automatic real bend_at(input int k);
        if (bend_count == 0) return 0.0;
        if (k <= bend_count) return bend[k];
        return bend[bend_count];
    endfunction

    function automatic real transition_time(input int k);
        return origin + (k + skew[k % Phases] + bend_at(k)) * period[run_code] / Phases;
    endfunction

    // transitions of true phase j before the freeze: k = j + 4 m, from k = 1
    function automatic int transitions_of(input int j, input real freeze);
        int first;
        int m;
        first = (j == 0) ? 1 : 0;
        m = $rtoi((freeze - origin) / (period[run_code] / Phases) / 4.0) - 4;
        if (m < first) m = first;
        while (m > first && transition_time(j + 4 * m) > freeze) m -= 1;
        while (transition_time(j + 4 * m) <= freeze) m += 1;
        return m - first;
    endfunction

    // sequence after a stop
    task automatic settle(input int id, input real freeze, input logic counted);
        logic [7:0] state;
        int         turns [4];
        int         rises;

        state = ResetState;
        rises = 0;
        if (counted) begin
            for (int j = 0; j < 4; j++)
                turns[j] = transitions_of(j, freeze);
            state[0] = (turns[0] % 2) == 0;
            for (int j = 1; j < 4; j++)
                state[j] = (turns[j] % 2) == 1;
            state[7:4] = ~state[3:0];
            rises = turns[0] / 2;
        end

        #(freeze - $realtime + freeze_to_sample);
        if (id != epoch) return;
        q     <= state;
        count <= rises[7:0];
        ovf   <= rises > 255;

        #(freeze_to_strobe - freeze_to_sample);
        if (id != epoch) return;
        strobe <= 1'b1;

        #(freeze_to_reset - freeze_to_strobe);
        if (id != epoch) return;
        started = 1'b0;
        valid   <= 1'b0;
        count   <= '0;
        ovf     <= 1'b0;

        #(freeze_to_ready - freeze_to_reset);
        if (id != epoch) return;
        stopped = 1'b0;
        strobe  <= 1'b0;
    endtask

    task automatic start(input real latency);
        if ($isunknown(code))
            $fatal(1, "kengro_model: start with dac code %b", code);
        started  = 1'b1;
        valid    <= 1'b1;
        run_code = code;
        origin   = $realtime + latency;
    endtask

    task automatic halt(input real latency);
        stopped = 1'b1;
        fork
            settle(epoch, $realtime + latency, started);
        join_none
    endtask

    initial begin
        started  = 1'b0;
        stopped  = 1'b0;
        epoch    = 0;
        origin   = 0.0;
        run_code = 0;
        q        = ResetState;
        count    = '0;
        ovf      = 1'b0;
        strobe   = 1'b0;
        valid    = 1'b0;
    end

    // start and stop latches
    always @(posedge hit)
        if (arm === 1'b1 && cal_mode === 1'b0 && clear === 1'b0 && !started && !stopped)
            start(start_latency_hit);

    always @(posedge cal_start)
        if (cal_mode === 1'b1 && clear === 1'b0 && !started && !stopped)
            start(start_latency_cal);

    always @(posedge stop)
        if (cal_mode === 1'b0 && clear === 1'b0 && !stopped)
            halt(stop_latency_stop);

    always @(posedge cal_stop)
        if (cal_mode === 1'b1 && clear === 1'b0 && started && !stopped)
            halt(stop_latency_cal);

    // clear ends any run and its sequence, the phase latches keep q
    always @(posedge clear) begin
        epoch   += 1;
        started = 1'b0;
        stopped = 1'b0;
        valid   <= 1'b0;
        strobe  <= 1'b0;
        count   <= '0;
        ovf     <= 1'b0;
    end

endmodule
