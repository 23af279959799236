`timescale 1ns / 1ps

module ldo_model #(
    parameter string PARAMETERS = ""
) (
    input  real  vin,
    input  real  vref,
    input  logic range,
    input  real  load_current,
    output real  vout,
    output real  ground_current
);

    // the one integration step of the model
    localparam real STEP_NS = 0.05;
    localparam real STEP = STEP_NS * 1e-9;
    localparam real PI = 3.141592653589793;

    // amplifier and bias, index 0 for the slow range and 1 for the fast range
    real amp_gm[2];
    real amp_gain[2];
    real amp_pole[2];
    real amp_cin[2];
    real amp_cout[2];
    real amp_offset[2];
    real class_a_push[2];
    real class_a_pull[2];
    real push_rise[2];
    real push_seed[2];
    real push_fall[2];
    real pull_rise[2];
    real pull_seed[2];
    real pull_fall[2];
    real range_ground_current[2];
    real preload_current[2];
    real amp_hold;

    // miller network, divider, load and wiring
    real miller_cc;
    real miller_cd;
    real miller_rz;
    real divider_top;
    real divider_bottom;
    real divider_cff;
    real divider_cout;
    real divider_cfb;
    real load_cap;
    real wire_pg;
    real wire_vout;
    real wire_fb;

    // added tails: static current at pg over the pair's error on a grid from zero, by range
    real tail_step;
    int  tail_count;
    real push_level[];
    real pull_level[];
    bit  push_level_set[];
    bit  pull_level_set[];

    // pass device: current on a V_SG by V_SD grid from zero, capacitances over V_SG
    real pass_vsg_step;
    real pass_vsd_step;
    int  pass_vsg_count;
    int  pass_vsd_count;
    real pass_current[];
    bit  pass_current_set[];
    real cap_vsg_step;
    int  cap_count;
    real pass_cgg[];
    real pass_cgd[];
    real pass_cdd[];
    bit  pass_cap_set[];

    // state: pass gate, output, across Cc, feedback node, the pair's error and the added tails' currents
    real v_gate;
    real v_out;
    real v_cc;
    real v_fb;
    real v_pair;
    real i_push;
    real i_pull;
    real last_vin;
    bit  settled = 0;

    int found[string];

    function automatic real clip(real value, real low, real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic bit finite(real value);
        return value == value && value < 1e30 && value > -1e30;
    endfunction

    task automatic garbled(string path, string line);
        $fatal(1, "ldo_model: unreadable line in %s: %s", path, line);
    endtask

    task automatic store(string path, string name, real value);
        int side;
        string base;
        side = -1;
        base = name;
        if (name.len() > 5 && name.substr(name.len() - 5, name.len() - 1) == "_slow") begin
            side = 0;
            base = name.substr(0, name.len() - 6);
        end else if (name.len() > 5 && name.substr(name.len() - 5, name.len() - 1) == "_fast") begin
            side = 1;
            base = name.substr(0, name.len() - 6);
        end
        if (side >= 0) begin
            case (base)
                "amp_gm": amp_gm[side] = value;
                "amp_gain": amp_gain[side] = value;
                "amp_pole": amp_pole[side] = value;
                "amp_cin": amp_cin[side] = value;
                "amp_cout": amp_cout[side] = value;
                "amp_offset": amp_offset[side] = value;
                "class_a_push": class_a_push[side] = value;
                "class_a_pull": class_a_pull[side] = value;
                "push_rise": push_rise[side] = value;
                "push_seed": push_seed[side] = value;
                "push_fall": push_fall[side] = value;
                "pull_rise": pull_rise[side] = value;
                "pull_seed": pull_seed[side] = value;
                "pull_fall": pull_fall[side] = value;
                "ground_current": range_ground_current[side] = value;
                "preload_current": preload_current[side] = value;
                default: $fatal(1, "ldo_model: unknown parameter %s in %s", name, path);
            endcase
        end else begin
            case (name)
                "amp_hold": amp_hold = value;
                "miller_cc": miller_cc = value;
                "miller_cd": miller_cd = value;
                "miller_rz": miller_rz = value;
                "divider_top": divider_top = value;
                "divider_bottom": divider_bottom = value;
                "divider_cff": divider_cff = value;
                "divider_cout": divider_cout = value;
                "divider_cfb": divider_cfb = value;
                "load_cap": load_cap = value;
                "wire_pg": wire_pg = value;
                "wire_vout": wire_vout = value;
                "wire_fb": wire_fb = value;
                default: $fatal(1, "ldo_model: unknown parameter %s in %s", name, path);
            endcase
        end
        found[name] = 1;
    endtask

    // every line is "name = value", a grid, or a table entry; anything else stops the run
    task automatic read_parameters(string path);
        int file;
        int row;
        int column;
        int side;
        real value;
        real gate_total;
        real gate_drain;
        real drain_total;
        string line;
        string name;
        string rest;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ldo_model: cannot open parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            case (name)
                "pass_grid": begin
                    if ($sscanf(line, "%s = %g %d %g %d", name, pass_vsg_step, pass_vsg_count,
                                pass_vsd_step, pass_vsd_count) != 5
                        || ($sscanf(line, "%s = %g %d %g %d %s", name, value, row, value, column, rest) == 6
                            && rest != ""))
                        garbled(path, line);
                    if (!(pass_vsg_step > 0) || !(pass_vsd_step > 0) || pass_vsg_count < 2 || pass_vsd_count < 2)
                        garbled(path, line);
                    pass_current = new[pass_vsg_count * pass_vsd_count];
                    pass_current_set = new[pass_vsg_count * pass_vsd_count];
                    found[name] = 1;
                end
                "cap_grid": begin
                    if ($sscanf(line, "%s = %g %d", name, cap_vsg_step, cap_count) != 3
                        || ($sscanf(line, "%s = %g %d %s", name, value, row, rest) == 4 && rest != ""))
                        garbled(path, line);
                    if (!(cap_vsg_step > 0) || cap_count < 2)
                        garbled(path, line);
                    pass_cgg = new[cap_count];
                    pass_cgd = new[cap_count];
                    pass_cdd = new[cap_count];
                    pass_cap_set = new[cap_count];
                    found[name] = 1;
                end
                "tail_grid": begin
                    if ($sscanf(line, "%s = %g %d", name, tail_step, tail_count) != 3
                        || ($sscanf(line, "%s = %g %d %s", name, value, row, rest) == 4 && rest != ""))
                        garbled(path, line);
                    if (!(tail_step > 0) || tail_count < 2)
                        garbled(path, line);
                    push_level = new[2 * tail_count];
                    pull_level = new[2 * tail_count];
                    push_level_set = new[2 * tail_count];
                    pull_level_set = new[2 * tail_count];
                    found[name] = 1;
                end
                "push_level", "pull_level": begin
                    if (!found.exists("tail_grid")
                        || $sscanf(line, "%s %d %d = %g", name, side, row, value) != 4
                        || ($sscanf(line, "%s %d %d = %g %s", name, side, row, value, rest) == 5 && rest != "")
                        || side < 0 || side > 1 || row < 0 || row >= tail_count || !finite(value) || value < 0)
                        garbled(path, line);
                    if (name == "push_level") begin
                        push_level[side * tail_count + row] = value;
                        push_level_set[side * tail_count + row] = 1;
                    end else begin
                        pull_level[side * tail_count + row] = value;
                        pull_level_set[side * tail_count + row] = 1;
                    end
                end
                "pass_current": begin
                    if (!found.exists("pass_grid")
                        || $sscanf(line, "%s %d %d = %g", name, row, column, value) != 4
                        || ($sscanf(line, "%s %d %d = %g %s", name, row, column, value, rest) == 5 && rest != "")
                        || row < 0 || row >= pass_vsg_count || column < 0 || column >= pass_vsd_count
                        || !finite(value))
                        garbled(path, line);
                    pass_current[row * pass_vsd_count + column] = value;
                    pass_current_set[row * pass_vsd_count + column] = 1;
                end
                "pass_cap": begin
                    if (!found.exists("cap_grid")
                        || $sscanf(line, "%s %d = %g %g %g", name, row, gate_total, gate_drain, drain_total) != 5
                        || ($sscanf(line, "%s %d = %g %g %g %s", name, row, value, value, value, rest) == 6
                            && rest != "")
                        || row < 0 || row >= cap_count
                        || !finite(gate_total) || !finite(gate_drain) || !finite(drain_total))
                        garbled(path, line);
                    pass_cgg[row] = gate_total;
                    pass_cgd[row] = gate_drain;
                    pass_cdd[row] = drain_total;
                    pass_cap_set[row] = 1;
                end
                default: begin
                    if ($sscanf(line, "%s = %g", name, value) != 2
                        || ($sscanf(line, "%s = %g %s", name, value, rest) == 3 && rest != "") || !finite(value))
                        garbled(path, line);
                    store(path, name, value);
                end
            endcase
        end
        $fclose(file);
        check_parameters(path);
    endtask

    task automatic require(string path, string name);
        if (!found.exists(name))
            $fatal(1, "ldo_model: %s has no %s", path, name);
    endtask

    task automatic check_parameters(string path);
        string names[$];
        names = '{"amp_hold", "miller_cc", "miller_cd", "miller_rz", "divider_top", "divider_bottom",
                  "divider_cff", "divider_cout", "divider_cfb", "load_cap", "wire_pg", "wire_vout",
                  "wire_fb", "pass_grid", "cap_grid", "tail_grid"};
        foreach (names[index])
            require(path, names[index]);
        foreach (amp_gm[side]) begin
            string suffix;
            suffix = side == 0 ? "_slow" : "_fast";
            names = '{"amp_gm", "amp_gain", "amp_pole", "amp_cin", "amp_cout", "amp_offset", "class_a_push",
                      "class_a_pull", "push_rise", "push_seed", "push_fall", "pull_rise", "pull_seed", "pull_fall",
                      "ground_current", "preload_current"};
            foreach (names[index])
                require(path, {names[index], suffix});
            if (!(amp_gm[side] > 0) || !(amp_gain[side] > 0) || !(amp_pole[side] > 0) || amp_cin[side] < 0
                || amp_cout[side] < 0 || !(class_a_push[side] > 0) || !(class_a_pull[side] > 0)
                || !(push_rise[side] > 0) || !(push_seed[side] > 0) || !(push_fall[side] > 0)
                || !(pull_rise[side] > 0) || !(pull_seed[side] > 0) || !(pull_fall[side] > 0))
                $fatal(1, "ldo_model: %s has an amplifier value out of range", path);
        end
        foreach (push_level_set[index])
            if (!push_level_set[index] || !pull_level_set[index])
                $fatal(1, "ldo_model: %s lacks tail level %0d of %0d", path, index, push_level_set.size());
        if (!(miller_cc > 0) || !(miller_rz > 0) || !(divider_top > 0) || !(divider_bottom > 0)
            || miller_cd < 0 || divider_cff < 0 || divider_cout < 0 || divider_cfb < 0 || !(load_cap > 0)
            || wire_pg < 0 || wire_vout < 0 || wire_fb < 0)
            $fatal(1, "ldo_model: %s has a passive value out of range", path);
        foreach (pass_current_set[index])
            if (!pass_current_set[index])
                $fatal(1, "ldo_model: %s lacks pass current %0d of %0d", path, index, pass_current_set.size());
        foreach (pass_cap_set[index])
            if (!pass_cap_set[index])
                $fatal(1, "ldo_model: %s lacks pass capacitance %0d of %0d", path, index, pass_cap_set.size());
    endtask

    initial begin
        string path;
        path = PARAMETERS;
        if (path == "" && !$value$plusargs("ldo_parameters=%s", path))
            $fatal(1, "ldo_model: no parameter file, set PARAMETERS or +ldo_parameters=");
        read_parameters(path);
    end

    // pass current, bilinear on the grid
    function automatic real pass_grid_current(real vsg, real vsd);
        real row;
        real column;
        int low_row;
        int low_column;
        real row_share;
        real column_share;
        int at;
        row = clip(vsg / pass_vsg_step, 0, pass_vsg_count - 1);
        column = clip(vsd / pass_vsd_step, 0, pass_vsd_count - 1);
        low_row = row >= pass_vsg_count - 1 ? pass_vsg_count - 2 : int'($floor(row));
        low_column = column >= pass_vsd_count - 1 ? pass_vsd_count - 2 : int'($floor(column));
        row_share = row - low_row;
        column_share = column - low_column;
        at = low_row * pass_vsd_count + low_column;
        return (1 - row_share) * ((1 - column_share) * pass_current[at] + column_share * pass_current[at + 1])
            + row_share * ((1 - column_share) * pass_current[at + pass_vsd_count]
                           + column_share * pass_current[at + pass_vsd_count + 1]);
    endfunction

    // a reversed device swaps its source and drain
    function automatic real pass_table(real vsg, real vsd);
        if (vsd < 0)
            return -pass_grid_current(vsg - vsd, -vsd);
        return pass_grid_current(vsg, vsd);
    endfunction

    // gate, gate to drain and drain capacitance, linear over V_SG
    task automatic pass_caps(real vsg, output real gate_total, output real gate_drain, output real drain_total);
        real position;
        real share;
        int low;
        position = clip(vsg / cap_vsg_step, 0, cap_count - 1);
        low = position >= cap_count - 1 ? cap_count - 2 : int'($floor(position));
        share = position - low;
        gate_total = pass_cgg[low] + share * (pass_cgg[low + 1] - pass_cgg[low]);
        gate_drain = pass_cgd[low] + share * (pass_cgd[low + 1] - pass_cgd[low]);
        drain_total = pass_cdd[low] + share * (pass_cdd[low + 1] - pass_cdd[low]);
    endtask

    function automatic real divider_share();
        return divider_bottom / (divider_top + divider_bottom);
    endfunction

    // class-A stage: gm at balance, saturating at the fixed tail's push and pull
    function automatic real class_a(bit side, real error);
        real limit;
        limit = error > 0 ? class_a_push[side] : class_a_pull[side];
        return limit * $tanh(amp_gm[side] * error / limit);
    endfunction

    // an added tail's static current at pg, linear on its grid and held at either end
    function automatic real tail_level(bit pull, bit side, real error);
        real position;
        int low;
        int at;
        position = clip(error / tail_step, 0, tail_count - 1);
        low = position >= tail_count - 1 ? tail_count - 2 : int'($floor(position));
        at = side * tail_count + low;
        if (pull)
            return pull_level[at] + (position - low) * (pull_level[at + 1] - pull_level[at]);
        return push_level[at] + (position - low) * (push_level[at + 1] - push_level[at]);
    endfunction

    // an added tail regenerates from its seed towards its static level, at a rate that rises with that
    // level against the fixed tail's current, and falls back to it exponentially
    function automatic real tail_next(real current, real level, real fixed, real rise, real seed, real fall);
        if (current < level) begin
            current += (current + seed) * (level - current) / (level + fixed) / rise * STEP;
            return current > level ? level : current;
        end
        return level + (current - level) * $exp(-STEP / fall);
    endfunction

    function automatic real amp_static(bit side, real error);
        return class_a(side, error) + tail_level(0, side, error) - tail_level(1, side, -error);
    endfunction

    function automatic real gate_at_balance(bit side, real output_voltage);
        real current;
        current = amp_static(side, output_voltage * divider_share() - vref - amp_offset[side]);
        return clip(amp_hold + current * amp_gain[side] / amp_gm[side], 0, vin);
    endfunction

    function automatic real surplus(bit side, real output_voltage);
        real gate;
        gate = gate_at_balance(side, output_voltage);
        return pass_table(vin - gate, vin - output_voltage) - load_current - preload_current[side]
            - output_voltage / (divider_top + divider_bottom);
    endfunction

    // operating point by bisection on vout, since the pass current falls as vout rises
    task automatic settle(bit side);
        real low;
        real high;
        real middle;
        low = 0;
        high = vin;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (surplus(side, middle) > 0)
                low = middle;
            else
                high = middle;
        end
        v_out = middle;
        v_fb = middle * divider_share();
        v_gate = gate_at_balance(side, middle);
        v_cc = v_gate - v_out;
        v_pair = v_fb - vref - amp_offset[side];
        i_push = tail_level(0, side, v_pair);
        i_pull = tail_level(1, side, -v_pair);
        last_vin = vin;
        settled = 1;
    endtask

    task automatic advance();
        bit side;
        real vsg;
        real vsd;
        real cgg;
        real cgd;
        real cdd;
        real cgs;
        real cds;
        real i_pass;
        real i_zero;
        real i_top;
        real i_bottom;
        real i_gate_out;
        real vin_slope;
        real c_gate;
        real c_miller;
        real c_out;
        real c_ff;
        real c_fb;
        real into_gate;
        real into_out;
        real into_fb;
        real slope_gate;
        real slope_out;
        real slope_fb;

        side = range;
        if (!settled)
            settle(side);

        // pass device
        vsg = vin - v_gate;
        vsd = vin - v_out;
        i_pass = pass_table(vsg, vsd);
        pass_caps(vsg, cgg, cgd, cdd);
        cgs = cgg - cgd;
        cds = cdd - cgd;

        // amplifier: the pair's error behind one pole, the class-A stage and the two added tails
        v_pair += (v_fb - vref - amp_offset[side] - v_pair) * 2 * PI * amp_pole[side] * STEP;
        i_push = tail_next(i_push, tail_level(0, side, v_pair), class_a_push[side], push_rise[side],
                           push_seed[side], push_fall[side]);
        i_pull = tail_next(i_pull, tail_level(1, side, -v_pair), class_a_pull[side], pull_rise[side],
                           pull_seed[side], pull_fall[side]);
        i_gate_out = class_a(side, v_pair) + i_push - i_pull - amp_gm[side] / amp_gain[side] * (v_gate - amp_hold);

        // resistive currents into pg, vout and fb
        i_zero = (v_gate - v_out - v_cc) / miller_rz;
        i_top = (v_out - v_fb) / divider_top;
        i_bottom = v_fb / divider_bottom;
        vin_slope = (vin - last_vin) / STEP;
        into_gate = i_gate_out - i_zero + cgs * vin_slope;
        into_out = i_pass + i_zero - i_top - load_current - preload_current[side] + cds * vin_slope;
        into_fb = i_top - i_bottom;

        // node capacitances: pg to vout through Cd and Cgd, vout to fb through Cff
        c_miller = miller_cd + cgd;
        c_ff = divider_cff;
        c_gate = cgs + c_miller + amp_cout[side] + wire_pg;
        c_out = c_miller + c_ff + cds + load_cap + divider_cout + wire_vout;
        c_fb = c_ff + amp_cin[side] + divider_cfb + wire_fb;

        // the three-node capacitance matrix is tridiagonal, solved through vout
        slope_out = (into_out + c_miller * into_gate / c_gate + c_ff * into_fb / c_fb)
            / (c_out - c_miller * c_miller / c_gate - c_ff * c_ff / c_fb);
        slope_gate = (into_gate + c_miller * slope_out) / c_gate;
        slope_fb = (into_fb + c_ff * slope_out) / c_fb;

        // the amplifier's output stops at its rails
        v_gate = clip(v_gate + slope_gate * STEP, 0, vin);
        v_out += slope_out * STEP;
        v_fb += slope_fb * STEP;
        v_cc += i_zero / miller_cc * STEP;
        last_vin = vin;
    endtask

    always #(STEP_NS) begin
        advance();
        vout = v_out;
        ground_current = range_ground_current[range ? 1 : 0];
    end

endmodule
