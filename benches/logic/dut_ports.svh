// pavdrive_logic's ports, connected by name in each testbench; det_i and det_q are the testbench's own
logic        clk_ser = 1'b0;
logic        rst_n = 1'b0;
logic        clk_word;
logic [4:0]  reg_addr = '0;
logic [15:0] reg_wdata = '0;
logic        reg_we = 1'b0;
logic [15:0] reg_rdata;
logic [15:0] tx_word = '0;
logic [7:0]  ser_data;
logic [5:0]  bias_code, mod_code, dcc_i, dcc_q;
logic [3:0]  post_code;
logic        tx_idle, det_clk, det_swap, ready, fault_timeout;
