`timescale 1ns / 1ps

module ldo_model_bench;

    real  vin;
    real  vref;
    logic range;
    real  load_current;
    real  vout;
    real  ground_current;

    ldo_model regulator (
        .vin(vin),
        .vref(vref),
        .range(range),
        .load_current(load_current),
        .vout(vout),
        .ground_current(ground_current)
    );

    // stimulus rows: time (s), load current (A), vin (V), vref (V), range (0 slow, 1 fast)
    real row_time[$];
    real row_load[$];
    real row_vin[$];
    real row_vref[$];
    int  row_range[$];
    int  next_row = 1;

    task automatic read_stimulus(string path);
        int file;
        int fast;
        real time_s;
        real load;
        real supply;
        real reference;
        string line;
        string word;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ldo_model_bench: cannot open stimulus %s", path);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%g %g %g %g %d", time_s, load, supply, reference, fast) != 5
                || ($sscanf(line, "%g %g %g %g %d %s", time_s, load, supply, reference, fast, word) == 6
                    && word != "")
                || (row_time.size() > 0 && time_s < row_time[$]) || (fast != 0 && fast != 1))
                $fatal(1, "ldo_model_bench: unreadable stimulus line in %s: %s", path, line);
            row_time.push_back(time_s);
            row_load.push_back(load);
            row_vin.push_back(supply);
            row_vref.push_back(reference);
            row_range.push_back(fast);
        end
        $fclose(file);
        if (row_time.size() < 2)
            $fatal(1, "ldo_model_bench: %s needs at least two rows", path);
    endtask

    function automatic real clip(real share);
        return share < 0 ? 0 : (share > 1 ? 1 : share);
    endfunction

    // inputs at a time, linear between rows, range held from the earlier row
    task automatic apply(real at);
        real share;
        while (next_row < row_time.size() - 1 && row_time[next_row] <= at)
            next_row++;
        if (row_time[next_row] > row_time[next_row - 1])
            share = clip((at - row_time[next_row - 1]) / (row_time[next_row] - row_time[next_row - 1]));
        else
            share = 1;
        load_current = row_load[next_row - 1] + share * (row_load[next_row] - row_load[next_row - 1]);
        vin = row_vin[next_row - 1] + share * (row_vin[next_row] - row_vin[next_row - 1]);
        vref = row_vref[next_row - 1] + share * (row_vref[next_row] - row_vref[next_row - 1]);
        range = row_range[share >= 1 ? next_row : next_row - 1] != 0;
    endtask

    // every model step is sampled half a step after it; a record row holds one interval's mean,
    // lowest and highest vout, and pg at its end
    initial begin
        string stimulus;
        string record;
        real interval;
        real stop;
        real total;
        real lowest;
        real highest;
        int count;
        int samples;
        int file;
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("record=%s", record)
            || !$value$plusargs("interval=%g", interval))
            $fatal(1, "ldo_model_bench: needs +stimulus=, +record= and +interval=");
        read_stimulus(stimulus);
        stop = row_time[$];
        samples = int'(interval / regulator.STEP + 0.5);
        if (samples < 1)
            $fatal(1, "ldo_model_bench: interval %g is shorter than the model step", interval);
        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "ldo_model_bench: cannot write %s", record);
        $fwrite(file, "time,vout_mean,vout_min,vout_max,pg\n");
        apply(0);
        count = 0;
        #(regulator.STEP_NS / 2);
        for (longint step = 1; step * regulator.STEP <= stop * (1 + 1e-12); step++) begin
            #(regulator.STEP_NS);
            if (count == 0) begin
                total = 0;
                lowest = vout;
                highest = vout;
            end
            total += vout;
            lowest = vout < lowest ? vout : lowest;
            highest = vout > highest ? vout : highest;
            count++;
            if (count == samples) begin
                $fwrite(file, "%.6e,%.9f,%.9f,%.9f,%.9f\n", step * regulator.STEP, total / count, lowest, highest,
                        regulator.v_gate);
                count = 0;
            end
            apply(step * regulator.STEP);
        end
        $fclose(file);
        $display("ground current %.6e A", ground_current);
        $finish;
    end

endmodule
