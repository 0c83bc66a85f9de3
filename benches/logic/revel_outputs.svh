// Outputs of revel_ctrl, declared for the benches that connect it by name.
  logic [7:0] reg_rdata;
  logic       ready;
  logic       lock;
  logic       fail;
  logic [2:0] band;
  logic [3:0] cp_code;
  logic [2:0] div_sel;
  logic [4:0] trim;
  logic       trim_half;
  logic       dcc_swap;
  logic       cp_en;
  logic [1:0] pre;
  logic       verr_preset;
  logic       dcc_en;
  logic       dcc_cal;
  logic       cmp_clk;
