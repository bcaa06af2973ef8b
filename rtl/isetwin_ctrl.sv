// ISETWIN control logic, clocked by clk_ctrl (the selected loop's divided clock).
//
// A sequencer tunes one loop at a time through a shared engine: band search by sign-only
// trials with the loop preset, then closed-loop acquisition until a sampled lock detector is
// satisfied. Cold start, a frequency change and the return of the reference all run the same
// swap: tune the spare, arm it, hand the output over, then tune the other loop. The selected
// loop is never restarted, and arm is left alone while the reference is missing.

`timescale 1ns / 1ps

module isetwin_ctrl #(
    parameter logic [3:0] SAFE_BAND = 4'd5,
    parameter int SETTLE_CYCLES = 4,
    parameter int JUDGE_SLOTS = 4,
    parameter int LOCK_SLOTS = 8,
    parameter int UNLOCK_MISSES = 4,
    parameter int CONFIRM_SLOTS = 8,
    parameter int ACQUIRE_TIMEOUT = 512,
    parameter int HANDOVER_TIMEOUT = 64,
    parameter int REF_TIMEOUT = 8,
    parameter int REF_QUALIFY = 32
) (
    input  logic       clk_ctrl,
    input  logic       rst_n,

    output logic [3:0] band_a,
    output logic [3:0] band_b,
    output logic [1:0] nsel_a,
    output logic [1:0] nsel_b,
    output logic [3:0] icp_a,
    output logic [3:0] icp_b,
    output logic       preset_a,
    output logic       preset_b,
    output logic       restart_a,
    output logic       restart_b,
    output logic       arm_a,
    output logic       arm_b,
    output logic       clr_a,
    output logic       clr_b,
    output logic       swreq,
    output logic       release_a,
    output logic       release_b,
    output logic       thaw,

    input  logic       upw_a,
    input  logic       dnw_a,
    input  logic       ckf_a,
    input  logic       upw_b,
    input  logic       dnw_b,
    input  logic       ckf_b,
    input  logic       sel,
    input  logic       hold_a,
    input  logic       hold_b,
    input  logic       freeze,
    input  logic       ref_div4,

    output logic       lock,
    output logic [7:0] status,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata
);

    `include "pump_table.svh"

    localparam logic [1:0] N16 = 2'd3;

    // register map
    localparam logic [2:0] REG_TARGET = 3'd0;
    localparam logic [2:0] REG_STATUS = 3'd1;
    localparam logic [2:0] REG_ERROR = 3'd2;
    localparam logic [2:0] REG_BANDS = 3'd3;

    // reset: asserted at once, released on the clock
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // status synchronisers
    localparam int STATUS_BITS = 11;
    logic [STATUS_BITS-1:0] status_meta, status_sync;

    always_ff @(posedge clk_ctrl or negedge reset_n)
        if (!reset_n) begin
            status_meta <= '0;
            status_sync <= '0;
        end else begin
            status_meta <= {ref_div4, freeze, hold_b, hold_a, sel, ckf_b, dnw_b, upw_b, ckf_a, dnw_a, upw_a};
            status_sync <= status_meta;
        end

    logic [1:0] up_seen, down_seen, fault_seen, hold_seen;
    logic       selected, frozen, ref_level;

    assign up_seen    = {status_sync[3], status_sync[0]};
    assign down_seen  = {status_sync[4], status_sync[1]};
    assign fault_seen = {|status_sync[5:3], |status_sync[2:0]};
    assign hold_seen  = status_sync[8:7];
    assign selected   = status_sync[6];
    assign frozen     = status_sync[9];
    assign ref_level  = status_sync[10];

    // reference watch on ref_div4; requalify is set on entry to M_LOST, so the reference
    // must qualify afresh before a recovery starts
    logic       ref_last, ref_lost, ref_good, requalify;
    logic [3:0] ref_gap;
    logic [5:0] ref_run;

    always_ff @(posedge clk_ctrl or negedge reset_n)
        if (!reset_n) begin
            ref_last <= 1'b0;
            ref_gap  <= '0;
            ref_run  <= '0;
        end else begin
            ref_last <= ref_level;
            if (ref_level != ref_last) ref_gap <= '0;
            else if (!ref_lost)        ref_gap <= ref_gap + 4'd1;
            if (ref_lost || requalify) ref_run <= '0;
            else if (!ref_good) ref_run <= ref_run + 6'd1;
        end

    assign ref_lost = ref_gap >= 4'(REF_TIMEOUT);
    assign ref_good = ref_run >= 6'(REF_QUALIFY);

    // tuning engine interface
    logic       tune_start, tune_abort, tune_search, tune_loop;
    logic [1:0] tune_n;
    logic       tune_done, tune_fail, tune_busy;

    // registers
    logic [1:0]       target_n;
    logic             change_request;
    logic [3:0][3:0]  icp_table;
    logic [1:0]       cal_error, fault_logged;
    logic             loss_logged;

    // engine state
    typedef enum logic [2:0] {
        E_IDLE, E_TRIAL, E_SETTLE, E_JUDGE, E_DECIDE, E_CLOSE, E_ACQUIRE
    } engine_t;

    engine_t    engine;
    logic       work;
    logic       search_pass;
    logic [3:0] result, trial_band;
    logic [1:0] bit_index;
    logic       band0_check;
    logic [1:0] slot_phase;
    logic [3:0] slot_count;
    logic [3:0] wait_count;
    logic [1:0] verdict;
    logic [3:0] clean_slots, held_slots;
    logic       locked;
    logic [7:0] miss_history;
    logic [10:0] acquire_timer;

    logic [1:0][3:0] band_q;
    logic [1:0][1:0] nsel_q;
    logic [1:0]      preset_q, restart_q, engine_clr_q;
    logic [1:0][3:0] icp_q;

    localparam logic [1:0] SIGN_NONE = 2'd0;
    localparam logic [1:0] SIGN_SLOW = 2'd1;
    localparam logic [1:0] SIGN_FAST = 2'd2;

    logic slot_read, slot_up, slot_down, slot_miss;
    logic trial_fast;
    logic [3:0] kept_band;
    logic [3:0] misses;

    // the previous slot's flags reach status_sync in phase 1 of the next slot
    assign slot_read = (slot_phase == 2'd1) && (slot_count != 4'd0);
    assign slot_up   = up_seen[work];
    assign slot_down = down_seen[work];
    assign slot_miss = fault_seen[work];
    assign trial_fast = (verdict == SIGN_FAST);
    assign kept_band  = trial_fast ? result : trial_band;

    // misses among the last 8 slots, the one being read included
    always_comb begin
        misses = {3'b000, slot_miss};
        for (int i = 0; i < 7; i++) misses = misses + {3'b000, miss_history[i]};
    end

    always_ff @(posedge clk_ctrl or negedge reset_n)
        if (!reset_n) begin
            engine        <= E_IDLE;
            work          <= 1'b0;
            search_pass   <= 1'b0;
            result        <= '0;
            trial_band    <= '0;
            bit_index     <= '0;
            band0_check   <= 1'b0;
            slot_phase    <= '0;
            slot_count    <= '0;
            wait_count    <= '0;
            verdict       <= SIGN_NONE;
            clean_slots   <= '0;
            held_slots    <= '0;
            locked        <= 1'b0;
            miss_history  <= '0;
            acquire_timer <= '0;
            band_q        <= {SAFE_BAND, SAFE_BAND};
            nsel_q        <= {N16, N16};
            preset_q      <= 2'b11;
            restart_q     <= 2'b00;
            engine_clr_q  <= 2'b00;
            icp_q         <= {ICP_N16, ICP_N16};
            tune_done     <= 1'b0;
            tune_fail     <= 1'b0;
        end else begin
            tune_done    <= 1'b0;
            tune_fail    <= 1'b0;
            restart_q    <= 2'b00;
            engine_clr_q <= 2'b00;

            if (tune_abort) begin
                engine <= E_IDLE;
            end else begin
                case (engine)
                    E_IDLE:
                        if (tune_start) begin
                            work          <= tune_loop;
                            search_pass   <= tune_search;
                            nsel_q[tune_loop] <= tune_n;
                            result        <= '0;
                            bit_index     <= 2'd3;
                            band0_check   <= 1'b0;
                            if (tune_search) begin
                                preset_q[tune_loop] <= 1'b1;
                                trial_band <= 4'b1000;
                                engine <= E_TRIAL;
                            end else begin
                                engine <= E_CLOSE;
                            end
                        end

                    // one trial: restart on a reference edge, wait, then judge slots
                    E_TRIAL:
                        if (selected == work) begin
                            tune_fail <= 1'b1;
                            engine    <= E_IDLE;
                        end else begin
                            band_q[work]    <= trial_band;
                            restart_q[work] <= 1'b1;
                            wait_count      <= 4'(SETTLE_CYCLES);
                            engine          <= E_SETTLE;
                        end

                    E_SETTLE:
                        if (wait_count != 4'd0) begin
                            wait_count <= wait_count - 4'd1;
                        end else begin
                            engine_clr_q[work] <= 1'b1;
                            slot_phase <= '0;
                            slot_count <= '0;
                            verdict    <= SIGN_NONE;
                            engine     <= E_JUDGE;
                        end

                    // the last slot that showed one sign alone gives the verdict
                    E_JUDGE: begin
                        slot_phase <= slot_phase + 2'd1;
                        engine_clr_q[work] <= (slot_phase == 2'd3);
                        if (slot_phase == 2'd1) slot_count <= slot_count + 4'd1;
                        if (slot_read) begin
                            if (slot_up && !slot_down) verdict <= SIGN_SLOW;
                            if (slot_down && !slot_up) verdict <= SIGN_FAST;
                            if (slot_count == 4'(JUDGE_SLOTS)) begin
                                engine_clr_q[work] <= 1'b0;
                                engine <= E_DECIDE;
                            end
                        end
                    end

                    E_DECIDE:
                        if (band0_check) begin
                            if (trial_fast) begin
                                tune_fail <= 1'b1;
                                preset_q[work] <= 1'b1;
                                engine <= E_IDLE;
                            end else begin
                                engine <= E_CLOSE;
                            end
                        end else begin
                            result <= kept_band;
                            if (bit_index != 2'd0) begin
                                bit_index  <= bit_index - 2'd1;
                                trial_band <= kept_band | (4'b0001 << (bit_index - 2'd1));
                                engine     <= E_TRIAL;
                            end else if (kept_band == 4'd0) begin
                                band0_check <= 1'b1;
                                trial_band  <= 4'd0;
                                engine      <= E_TRIAL;
                            end else begin
                                engine <= E_CLOSE;
                            end
                        end

                    // close the loop from the search point and wait for lock
                    E_CLOSE: begin
                        if (search_pass) band_q[work] <= result;
                        preset_q[work]  <= 1'b0;
                        restart_q[work] <= (selected != work);
                        acquire_timer   <= '0;
                        clean_slots     <= '0;
                        held_slots      <= '0;
                        locked          <= 1'b0;
                        miss_history    <= '0;
                        search_pass     <= 1'b0;
                        slot_phase      <= '0;
                        slot_count      <= '0;
                        engine          <= E_ACQUIRE;
                        engine_clr_q[work] <= 1'b1;
                    end

                    // Lock after LOCK_SLOTS clean slots in a row, lost again at UNLOCK_MISSES
                    // among the last 8. The loop is armed once it has stayed locked for
                    // CONFIRM_SLOTS more, so a loop still settling is not armed on a quiet stretch.
                    E_ACQUIRE: begin
                        slot_phase    <= slot_phase + 2'd1;
                        engine_clr_q[work] <= (slot_phase == 2'd3);
                        acquire_timer <= acquire_timer + 11'd1;
                        if (slot_phase == 2'd1) slot_count <= 4'd1;
                        if (slot_read) begin
                            miss_history <= {miss_history[6:0], slot_miss};
                            if (!locked) begin
                                clean_slots <= slot_miss ? 4'd0 : clean_slots + 4'd1;
                                if (!slot_miss && clean_slots + 4'd1 >= 4'(LOCK_SLOTS)) begin
                                    locked     <= 1'b1;
                                    held_slots <= '0;
                                end
                            end else if (misses >= 4'(UNLOCK_MISSES)) begin
                                locked      <= 1'b0;
                                clean_slots <= '0;
                            end else if (held_slots + 4'd1 >= 4'(CONFIRM_SLOTS)) begin
                                // clear once more, so the loop is armed with clean flags
                                engine_clr_q[work] <= 1'b1;
                                tune_done <= 1'b1;
                                engine    <= E_IDLE;
                            end else begin
                                held_slots <= held_slots + 4'd1;
                            end
                        end
                        if (acquire_timer == 11'(ACQUIRE_TIMEOUT)) begin
                            engine_clr_q[work] <= 1'b0;
                            preset_q[work] <= 1'b1;
                            tune_fail <= 1'b1;
                            engine    <= E_IDLE;
                        end
                    end

                    default: engine <= E_IDLE;
                endcase
            end

            icp_q[0] <= icp_table[nsel_q[0]];
            icp_q[1] <= icp_table[nsel_q[1]];
        end

    assign tune_busy = (engine != E_IDLE);

    // sequencer
    typedef enum logic [3:0] {
        M_BOOT, M_PREPARE, M_TUNE_SPARE, M_HANDOVER, M_PREPARE_OTHER, M_TUNE_OTHER,
        M_RUN, M_FIX_WAIT, M_FIX_TUNE, M_LOST, M_RESCUE
    } mode_t;

    mode_t      mode;
    logic       recovering;
    logic       spare;
    logic       fix_loop;
    logic [6:0] mode_timer;
    logic [1:0] arm_q, main_clr_q, release_q, calibrated;
    logic       thaw_q, swreq_q, lock_q, tune_issued;
    logic       loss;

    // the freeze is expected during a recovery until the thaw has moved the latch
    // a tune state whose loop the selector never released
    logic hold_stuck;
    assign hold_stuck = !tune_issued && mode_timer == 7'h7f;

    assign loss = ref_lost || (frozen && !(recovering &&
                  (mode == M_PREPARE || mode == M_TUNE_SPARE || mode == M_HANDOVER || mode == M_RESCUE)));

    always_ff @(posedge clk_ctrl or negedge reset_n)
        if (!reset_n) begin
            mode           <= M_BOOT;
            recovering     <= 1'b1;
            spare          <= 1'b1;
            fix_loop       <= 1'b0;
            mode_timer     <= '0;
            arm_q          <= 2'b00;
            main_clr_q     <= 2'b00;
            release_q      <= 2'b11;
            calibrated     <= 2'b00;
            thaw_q         <= 1'b1;
            swreq_q        <= 1'b0;
            lock_q         <= 1'b0;
            requalify      <= 1'b0;
            tune_start     <= 1'b0;
            tune_issued    <= 1'b0;
            tune_abort     <= 1'b0;
            tune_search    <= 1'b0;
            tune_loop      <= 1'b0;
            tune_n         <= N16;
            target_n       <= N16;
            change_request <= 1'b0;
            icp_table      <= {ICP_N16, ICP_N14, ICP_N12, ICP_N10};
            cal_error      <= 2'b00;
            fault_logged   <= 2'b00;
            loss_logged    <= 1'b0;
        end else begin
            main_clr_q <= 2'b00;
            release_q  <= 2'b00;
            thaw_q     <= 1'b0;
            tune_start <= 1'b0;
            tune_abort <= 1'b0;
            requalify  <= 1'b0;
            if (mode_timer != 7'h7f) mode_timer <= mode_timer + 7'd1;

            // register writes
            if (reg_write) begin
                case (reg_addr)
                    REG_TARGET: begin
                        target_n       <= reg_wdata[1:0];
                        change_request <= 1'b1;
                        cal_error      <= 2'b00;
                    end
                    REG_ERROR: begin
                        cal_error    <= cal_error & ~reg_wdata[1:0];
                        loss_logged  <= loss_logged & ~reg_wdata[2];
                        fault_logged <= fault_logged & ~reg_wdata[4:3];
                    end
                    // 4 to 7: pump table by N
                    default:
                        if (reg_addr[2]) icp_table[reg_addr[1:0]] <= reg_wdata[3:0];
                endcase
            end

            if (frozen) loss_logged <= 1'b1;

            // any loss of the reference stops the sequence where it stands
            if (loss && mode != M_LOST && mode != M_BOOT) begin
                mode       <= M_LOST;
                tune_abort <= 1'b1;
                requalify  <= 1'b1;
                swreq_q    <= 1'b0;
                lock_q     <= 1'b0;
            end else begin
                case (mode)
                    M_BOOT:
                        if (ref_good) begin
                            recovering <= 1'b1;
                            mode       <= M_PREPARE;
                        end

                    // disarm and clear, release the spare and tune it
                    M_PREPARE: begin
                        spare <= !selected;
                        arm_q[!selected] <= 1'b0;
                        main_clr_q[!selected] <= 1'b1;
                        release_q[!selected]  <= 1'b1;
                        if (recovering) begin
                            arm_q      <= 2'b00;
                            main_clr_q <= 2'b11;
                        end
                        change_request <= 1'b0;
                        calibrated[!selected] <= calibrated[!selected] && nsel_q[!selected] == target_n;
                        mode <= M_TUNE_SPARE;
                        mode_timer  <= '0;
                        tune_issued <= 1'b0;
                    end

                    M_TUNE_SPARE: begin
                        if (!tune_issued && mode_timer != 7'd0 && !hold_seen[spare]) begin
                            tune_start  <= 1'b1;
                            tune_issued <= 1'b1;
                            tune_loop   <= spare;
                            tune_n      <= target_n;
                            tune_search <= !calibrated[spare];
                        end
                        if (tune_done) begin
                            calibrated[spare] <= 1'b1;
                            arm_q[spare] <= 1'b1;
                            mode_timer   <= '0;
                            mode         <= M_HANDOVER;
                        end else if (tune_fail || hold_stuck) begin
                            calibrated[spare] <= 1'b0;
                            cal_error[spare]  <= 1'b1;
                            mode_timer  <= '0;
                            tune_issued <= 1'b0;
                            if (recovering && calibrated[!spare]) mode <= M_RESCUE;
                            else                                  mode <= M_RUN;
                        end
                    end

                    // The selector has no request input, so the spare takes the output as the
                    // only armed loop: the selected loop is disarmed here, and after a loss the
                    // thaw lets the latch move. swreq is raised as well for a selector that has one.
                    M_HANDOVER: begin
                        thaw_q  <= recovering && mode_timer == 7'd0;
                        swreq_q <= 1'b1;
                        arm_q[!spare] <= 1'b0;
                        if (selected == spare && mode_timer > 7'd0) begin
                            swreq_q <= 1'b0;
                            mode    <= M_PREPARE_OTHER;
                        end else if (mode_timer == 7'(HANDOVER_TIMEOUT)) begin
                            swreq_q <= 1'b0;
                            arm_q[spare]  <= 1'b0;
                            arm_q[!spare] <= !recovering;
                            cal_error[spare] <= 1'b1;
                            if (recovering && calibrated[!spare]) mode <= M_RESCUE;
                            else                                  mode <= M_RUN;
                            mode_timer  <= '0;
                            tune_issued <= 1'b0;
                        end
                    end

                    M_PREPARE_OTHER: begin
                        arm_q[!spare]      <= 1'b0;
                        main_clr_q[!spare] <= 1'b1;
                        release_q[!spare]  <= 1'b1;
                        calibrated[!spare] <= calibrated[!spare] && nsel_q[!spare] == target_n;
                        mode_timer  <= '0;
                        tune_issued <= 1'b0;
                        mode <= M_TUNE_OTHER;
                    end

                    M_TUNE_OTHER: begin
                        if (!tune_issued && mode_timer != 7'd0 && !hold_seen[!spare]) begin
                            tune_start  <= 1'b1;
                            tune_issued <= 1'b1;
                            tune_loop   <= !spare;
                            tune_n      <= target_n;
                            tune_search <= !calibrated[!spare];
                        end
                        if (tune_done) begin
                            calibrated[!spare] <= 1'b1;
                            arm_q[!spare] <= 1'b1;
                            recovering    <= 1'b0;
                            mode          <= M_RUN;
                        end else if (tune_fail || hold_stuck) begin
                            calibrated[!spare] <= 1'b0;
                            cal_error[!spare]  <= 1'b1;
                            recovering <= 1'b0;
                            mode       <= M_RUN;
                        end
                    end

                    M_RUN: begin
                        if (fault_seen[0] && arm_q[0]) begin
                            fix_loop <= 1'b0;
                            fault_logged[0] <= 1'b1;
                            mode <= M_FIX_WAIT;
                        end else if (fault_seen[1] && arm_q[1]) begin
                            fix_loop <= 1'b1;
                            fault_logged[1] <= 1'b1;
                            mode <= M_FIX_WAIT;
                        end else if (change_request) begin
                            recovering <= 1'b0;
                            mode <= M_PREPARE;
                        end
                        mode_timer  <= '0;
                        tune_issued <= 1'b0;
                    end

                    // a faulty loop is retuned once the selector has left it
                    M_FIX_WAIT:
                        if (selected != fix_loop) begin
                            arm_q[fix_loop]      <= 1'b0;
                            main_clr_q[fix_loop] <= 1'b1;
                            mode_timer  <= '0;
                            tune_issued <= 1'b0;
                            mode <= M_FIX_TUNE;
                        end

                    M_FIX_TUNE: begin
                        if (!tune_issued && mode_timer != 7'd0 && !hold_seen[fix_loop]) begin
                            tune_start  <= 1'b1;
                            tune_issued <= 1'b1;
                            tune_loop   <= fix_loop;
                            tune_n      <= target_n;
                            tune_search <= !calibrated[fix_loop] || nsel_q[fix_loop] != target_n;
                        end
                        if (tune_done) begin
                            calibrated[fix_loop] <= 1'b1;
                            arm_q[fix_loop] <= 1'b1;
                            mode <= M_RUN;
                        end else if (tune_fail || hold_stuck) begin
                            calibrated[fix_loop] <= 1'b0;
                            cal_error[fix_loop]  <= 1'b1;
                            mode <= M_RUN;
                        end
                    end

                    // arm stays as it is until the reference is back
                    M_LOST: begin
                        lock_q <= 1'b0;
                        if (!requalify && !ref_lost && ref_good) begin
                            recovering <= 1'b1;
                            mode       <= M_PREPARE;
                        end
                    end

                    // The spare failed while the selected loop was held, so the selected loop is
                    // released onto the returned reference without a restart, the only way left.
                    M_RESCUE: begin
                        if (mode_timer == 7'd0) begin
                            release_q[!spare] <= 1'b1;
                            thaw_q <= 1'b1;
                            main_clr_q[!spare] <= 1'b1;
                        end
                        if (!tune_issued && mode_timer > 7'd1 && !hold_seen[!spare]) begin
                            tune_start  <= 1'b1;
                            tune_issued <= 1'b1;
                            tune_loop   <= !spare;
                            tune_n      <= nsel_q[!spare];
                            tune_search <= 1'b0;
                        end
                        if (tune_done) begin
                            arm_q[!spare] <= 1'b1;
                            recovering    <= 1'b0;
                            mode          <= M_RUN;
                        end else if (tune_fail || hold_stuck) begin
                            cal_error[!spare] <= 1'b1;
                            recovering <= 1'b0;
                            mode       <= M_RUN;
                        end
                    end

                    default: mode <= M_BOOT;
                endcase

                lock_q <= arm_q[selected] && !fault_seen[selected] && !loss && mode != M_LOST;
            end
        end

    // outputs
    assign band_a    = band_q[0];
    assign band_b    = band_q[1];
    assign nsel_a    = nsel_q[0];
    assign nsel_b    = nsel_q[1];
    assign icp_a     = icp_q[0];
    assign icp_b     = icp_q[1];
    assign preset_a  = preset_q[0];
    assign preset_b  = preset_q[1];
    assign restart_a = restart_q[0];
    assign restart_b = restart_q[1];
    assign arm_a     = arm_q[0];
    assign arm_b     = arm_q[1];
    assign clr_a     = engine_clr_q[0] | main_clr_q[0];
    assign clr_b     = engine_clr_q[1] | main_clr_q[1];
    assign swreq     = swreq_q;
    assign release_a = release_q[0];
    assign release_b = release_q[1];
    assign thaw      = thaw_q;
    assign lock      = lock_q;

    logic busy;
    assign busy = (mode != M_RUN) || tune_busy;

    assign status = {cal_error[1], cal_error[0], busy, frozen || ref_lost, arm_q[1], arm_q[0], selected, lock_q};

    always_comb
        case (reg_addr)
            REG_TARGET: reg_rdata = {6'b0, target_n};
            REG_STATUS: reg_rdata = status;
            REG_ERROR:  reg_rdata = {1'b0, hold_seen, fault_logged, loss_logged, cal_error};
            REG_BANDS:  reg_rdata = {band_q[1], band_q[0]};
            default:    reg_rdata = {4'b0, icp_table[reg_addr[1:0]]};
        endcase

endmodule
