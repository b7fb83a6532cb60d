`timescale 1ns/1fs
// Fine FLL: the fine word, the fine step and the base gains scaled from it
module tb_fll;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    localparam real D_NOMINAL = 28.0e-12;
    localparam real T_REF = 20.0e-9;

    function automatic real mid_hz(input int band);
        return 1.0e9 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real kf_hz(input int band);
        return plant.kf_at_1g2 * mid_hz(band) / 1.2e9;
    endfunction

    real corner_fast [3] = '{0.640, 0.76, 0.52};
    real corner_unit [3] = '{0.0365, 0.042, 0.029};
    real corner_kf [3] = '{1.6e6, 1.3e6, 1.9e6};

    initial begin
        int taken;
        int band;
        real target;
        real fine_true;
        real fine_got;
        real kp_true;
        logic [15:0] gain;

        reset_pulse();
        show_states = 1'b0;
        plant.load_min[1] = 0.3e9;
        plant.load_max[0] = 2.5e9;

        begin_case("fll: fine word within 4 LSB, base Kp within 10 % of a = 0.085 at D = 28 ps, Ki = Kp/40");
        for (int corner = 0; corner < 3; corner++) begin
            plant.period_fast = corner_fast[corner];
            plant.unit_delay = corner_unit[corner];
            plant.kf_at_1g2 = corner_kf[corner];
            for (int n = 16; n <= 24; n += 2) begin
                write_register(CTRL, 16'h0000);
                write_register(NDIV, 16'(n));
                start_and_wait(16'h0001, 1, taken);
                wait_state(FINE_FLL, 1000, taken);
                taken = 0;
                while (state() == FINE_FLL && taken < 1000) begin
                    @(posedge ref_clk);
                    #1;
                    taken++;
                end
                read_register(GAIN, gain);
                band = dut.band_now;
                target = 50.0e6 * n;
                fine_true = 64.0 + (target - mid_hz(band)) / kf_hz(band);
                fine_got = real'(dut.integ) / 65536.0;
                kp_true = 0.085 * target * D_NOMINAL / (kf_hz(band) * T_REF) * 512.0;
                $display("  plant %0d, N = %0d, band %0d: fine %0.2f (true %0.2f), Kp %0d (true %0.1f), Ki %0d, %0d cycles",
                         corner, n, band, fine_got, fine_true, gain[7:0], kp_true, gain[15:8], taken);
                check(state() == ALIGN, $sformatf("state %0d after FINE_FLL", state()));
                check((fine_got - fine_true) ** 2 <= 4.0 ** 2, $sformatf("fine %0.2f, true %0.2f", fine_got, fine_true));
                check((real'(gain[7:0]) - kp_true) ** 2 <= (0.1 * kp_true) ** 2,
                      $sformatf("Kp %0d, true %0.1f", gain[7:0], kp_true));
                check((real'(gain[15:8]) - 1.6 * real'(gain[7:0])) ** 2 <= 1.6 ** 2,
                      $sformatf("Ki %0d against Kp %0d", gain[15:8], gain[7:0]));
                check(taken <= 2 * (7 + 128) + 40, $sformatf("FINE_FLL took %0d cycles", taken));
            end
        end
        end_case();

        finish_bench("tb_fll");
    end

endmodule
