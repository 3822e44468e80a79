// 6_final.v of the block, kept from the same make block run as block_synth.v
module tumble_block (clk,
    rst_n,
    din,
    dout);
 input clk;
 input rst_n;
 input [11:0] din;
 output [19:0] dout;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _074_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire _078_;
 wire _079_;
 wire _080_;
 wire _081_;
 wire _082_;
 wire _083_;
 wire _084_;
 wire _085_;
 wire _086_;
 wire _087_;
 wire _088_;
 wire _089_;
 wire _090_;
 wire \held[0] ;
 wire \held[10] ;
 wire \held[11] ;
 wire \held[1] ;
 wire \held[2] ;
 wire \held[3] ;
 wire \held[4] ;
 wire \held[5] ;
 wire \held[6] ;
 wire \held[7] ;
 wire \held[8] ;
 wire \held[9] ;
 wire \maj3_1_X[0] ;
 wire \maj3_1_X[1] ;
 wire \maj3_1_X[2] ;
 wire \maj3_1_X[3] ;
 wire \tfilt_d1_X[0] ;
 wire \tfilt_d1_X[1] ;
 wire \tfilt_d1_X[2] ;
 wire \tfilt_d1_X[3] ;
 wire clknet_0_clk;
 wire net2;
 wire clknet_3_0__leaf_clk;
 wire clknet_3_1__leaf_clk;
 wire clknet_3_2__leaf_clk;
 wire clknet_3_3__leaf_clk;
 wire clknet_3_4__leaf_clk;
 wire clknet_3_5__leaf_clk;
 wire clknet_3_6__leaf_clk;
 wire clknet_3_7__leaf_clk;

 sg13g2_xor2_1 _091_ (.B(dout[11]),
    .A(\held[11] ),
    .X(_031_));
 sg13g2_or2_1 _092_ (.X(_032_),
    .B(dout[9]),
    .A(\held[9] ));
 sg13g2_nand3_1 _093_ (.B(_031_),
    .C(_032_),
    .A(dout[10]),
    .Y(_033_));
 sg13g2_nand3_1 _094_ (.B(_031_),
    .C(_032_),
    .A(\held[10] ),
    .Y(_034_));
 sg13g2_inv_1 _095_ (.Y(_035_),
    .A(\held[8] ));
 sg13g2_or2_1 _096_ (.X(_036_),
    .B(dout[2]),
    .A(\held[2] ));
 sg13g2_a22oi_1 _097_ (.Y(_037_),
    .B1(\held[0] ),
    .B2(dout[0]),
    .A2(dout[1]),
    .A1(\held[1] ));
 sg13g2_nor2_1 _098_ (.A(\held[1] ),
    .B(dout[1]),
    .Y(_038_));
 sg13g2_nand2_1 _099_ (.Y(_039_),
    .A(\held[2] ),
    .B(dout[2]));
 sg13g2_o21ai_1 _100_ (.B1(_039_),
    .Y(_040_),
    .A1(_037_),
    .A2(_038_));
 sg13g2_and2_1 _101_ (.A(\held[3] ),
    .B(dout[3]),
    .X(_041_));
 sg13g2_a21o_1 _102_ (.A2(_040_),
    .A1(_036_),
    .B1(_041_),
    .X(_042_));
 sg13g2_or2_1 _103_ (.X(_043_),
    .B(dout[3]),
    .A(\held[3] ));
 sg13g2_or2_1 _104_ (.X(_044_),
    .B(net2),
    .A(dout[6]));
 sg13g2_or2_2 _105_ (.X(_045_),
    .B(\held[4] ),
    .A(dout[6]));
 sg13g2_and2_1 _106_ (.A(\held[5] ),
    .B(dout[5]),
    .X(_046_));
 sg13g2_a221oi_1 _107_ (.B2(_045_),
    .C1(_046_),
    .B1(_044_),
    .A1(_042_),
    .Y(_047_),
    .A2(_043_));
 sg13g2_or2_1 _108_ (.X(_048_),
    .B(dout[5]),
    .A(\held[5] ));
 sg13g2_nor2_1 _109_ (.A(dout[6]),
    .B(_048_),
    .Y(_049_));
 sg13g2_nor3_1 _110_ (.A(net2),
    .B(_046_),
    .C(_045_),
    .Y(_050_));
 sg13g2_nor2_1 _111_ (.A(_049_),
    .B(_050_),
    .Y(_051_));
 sg13g2_inv_1 _112_ (.Y(_052_),
    .A(_051_));
 sg13g2_nor2_1 _113_ (.A(\held[7] ),
    .B(dout[7]),
    .Y(_053_));
 sg13g2_or4_1 _114_ (.A(_035_),
    .B(_047_),
    .C(_052_),
    .D(_053_),
    .X(_054_));
 sg13g2_inv_1 _115_ (.Y(_055_),
    .A(dout[8]));
 sg13g2_or4_1 _116_ (.A(_055_),
    .B(_047_),
    .C(_052_),
    .D(_053_),
    .X(_056_));
 sg13g2_a21oi_1 _117_ (.A1(_036_),
    .A2(_040_),
    .Y(_057_),
    .B1(_041_));
 sg13g2_nor2_1 _118_ (.A(\held[3] ),
    .B(dout[3]),
    .Y(_058_));
 sg13g2_nand3_1 _119_ (.B(net2),
    .C(_048_),
    .A(dout[6]),
    .Y(_059_));
 sg13g2_nor3_1 _120_ (.A(_057_),
    .B(_058_),
    .C(_059_),
    .Y(_060_));
 sg13g2_nand3_1 _121_ (.B(\held[4] ),
    .C(_048_),
    .A(dout[6]),
    .Y(_061_));
 sg13g2_nor3_1 _122_ (.A(_057_),
    .B(_058_),
    .C(_061_),
    .Y(_062_));
 sg13g2_inv_1 _123_ (.Y(_063_),
    .A(net2));
 sg13g2_nand2_1 _124_ (.Y(_064_),
    .A(dout[6]),
    .B(_046_));
 sg13g2_o21ai_1 _125_ (.B1(_064_),
    .Y(_065_),
    .A1(_063_),
    .A2(_061_));
 sg13g2_nor4_2 _126_ (.A(\held[6] ),
    .B(_060_),
    .C(_062_),
    .Y(_066_),
    .D(_065_));
 sg13g2_a21o_1 _127_ (.A2(_056_),
    .A1(_054_),
    .B1(_066_),
    .X(_067_));
 sg13g2_nand2_1 _128_ (.Y(_068_),
    .A(\held[8] ),
    .B(dout[8]));
 sg13g2_and2_1 _129_ (.A(\held[7] ),
    .B(dout[7]),
    .X(_069_));
 sg13g2_o21ai_1 _130_ (.B1(_069_),
    .Y(_070_),
    .A1(\held[8] ),
    .A2(dout[8]));
 sg13g2_and3_1 _131_ (.X(_071_),
    .A(_067_),
    .B(_068_),
    .C(_070_));
 sg13g2_a21oi_1 _132_ (.A1(_033_),
    .A2(_034_),
    .Y(_072_),
    .B1(_071_));
 sg13g2_xnor2_1 _133_ (.Y(_073_),
    .A(\held[11] ),
    .B(dout[11]));
 sg13g2_nand2_1 _134_ (.Y(_074_),
    .A(\held[9] ),
    .B(dout[9]));
 sg13g2_nand3b_1 _135_ (.B(_073_),
    .C(_074_),
    .Y(_075_),
    .A_N(dout[10]));
 sg13g2_nand3b_1 _136_ (.B(_073_),
    .C(_074_),
    .Y(_076_),
    .A_N(\held[10] ));
 sg13g2_nand3_1 _137_ (.B(_068_),
    .C(_070_),
    .A(_067_),
    .Y(_077_));
 sg13g2_a21oi_1 _138_ (.A1(_075_),
    .A2(_076_),
    .Y(_078_),
    .B1(_077_));
 sg13g2_nor2_1 _139_ (.A(_073_),
    .B(_074_),
    .Y(_079_));
 sg13g2_o21ai_1 _140_ (.B1(_079_),
    .Y(_080_),
    .A1(\held[10] ),
    .A2(dout[10]));
 sg13g2_nand3_1 _141_ (.B(dout[10]),
    .C(_031_),
    .A(\held[10] ),
    .Y(_081_));
 sg13g2_nor2_1 _142_ (.A(\held[9] ),
    .B(dout[9]),
    .Y(_082_));
 sg13g2_nand3b_1 _143_ (.B(_073_),
    .C(_082_),
    .Y(_083_),
    .A_N(dout[10]));
 sg13g2_nor2_1 _144_ (.A(\held[10] ),
    .B(dout[10]),
    .Y(_084_));
 sg13g2_nor2_1 _145_ (.A(\held[10] ),
    .B(_032_),
    .Y(_085_));
 sg13g2_o21ai_1 _146_ (.B1(_073_),
    .Y(_086_),
    .A1(_084_),
    .A2(_085_));
 sg13g2_nand4_1 _147_ (.B(_081_),
    .C(_083_),
    .A(_080_),
    .Y(_087_),
    .D(_086_));
 sg13g2_nor3_2 _148_ (.A(_072_),
    .B(_078_),
    .C(_087_),
    .Y(_002_));
 sg13g2_a21oi_2 _149_ (.B1(_082_),
    .Y(_088_),
    .A2(_074_),
    .A1(_071_));
 sg13g2_xnor2_1 _150_ (.Y(_089_),
    .A(\held[10] ),
    .B(dout[10]));
 sg13g2_xnor2_1 _151_ (.Y(_001_),
    .A(_088_),
    .B(_089_));
 sg13g2_xnor2_1 _152_ (.Y(_090_),
    .A(\held[9] ),
    .B(dout[9]));
 sg13g2_xnor2_1 _153_ (.Y(_011_),
    .A(_077_),
    .B(_090_));
 sg13g2_nor3_1 _154_ (.A(_047_),
    .B(_052_),
    .C(_066_),
    .Y(_012_));
 sg13g2_nor2_1 _155_ (.A(_012_),
    .B(_069_),
    .Y(_013_));
 sg13g2_nor2_1 _156_ (.A(_053_),
    .B(_013_),
    .Y(_014_));
 sg13g2_xnor2_1 _157_ (.Y(_015_),
    .A(\held[8] ),
    .B(dout[8]));
 sg13g2_xnor2_1 _158_ (.Y(_010_),
    .A(_014_),
    .B(_015_));
 sg13g2_xnor2_1 _159_ (.Y(_016_),
    .A(\held[7] ),
    .B(dout[7]));
 sg13g2_xnor2_1 _160_ (.Y(_009_),
    .A(_012_),
    .B(_016_));
 sg13g2_nor2_1 _161_ (.A(_057_),
    .B(_058_),
    .Y(_017_));
 sg13g2_a21o_1 _162_ (.A2(net2),
    .A1(\held[4] ),
    .B1(_017_),
    .X(_018_));
 sg13g2_o21ai_1 _163_ (.B1(_018_),
    .Y(_019_),
    .A1(\held[4] ),
    .A2(net2));
 sg13g2_nor2b_1 _164_ (.A(_019_),
    .B_N(_048_),
    .Y(_020_));
 sg13g2_nor2_1 _165_ (.A(_046_),
    .B(_020_),
    .Y(_021_));
 sg13g2_xor2_1 _166_ (.B(dout[6]),
    .A(\held[6] ),
    .X(_022_));
 sg13g2_xnor2_1 _167_ (.Y(_008_),
    .A(_021_),
    .B(_022_));
 sg13g2_xor2_1 _168_ (.B(dout[5]),
    .A(\held[5] ),
    .X(_023_));
 sg13g2_xnor2_1 _169_ (.Y(_007_),
    .A(_019_),
    .B(_023_));
 sg13g2_xnor2_1 _170_ (.Y(_024_),
    .A(\held[4] ),
    .B(net2));
 sg13g2_xnor2_1 _171_ (.Y(_006_),
    .A(_017_),
    .B(_024_));
 sg13g2_nand2_1 _172_ (.Y(_025_),
    .A(_036_),
    .B(_040_));
 sg13g2_xor2_1 _173_ (.B(dout[3]),
    .A(\held[3] ),
    .X(_026_));
 sg13g2_xnor2_1 _174_ (.Y(_005_),
    .A(_025_),
    .B(_026_));
 sg13g2_nor2_1 _175_ (.A(_037_),
    .B(_038_),
    .Y(_027_));
 sg13g2_xnor2_1 _176_ (.Y(_028_),
    .A(\held[2] ),
    .B(dout[2]));
 sg13g2_xnor2_1 _177_ (.Y(_004_),
    .A(_027_),
    .B(_028_));
 sg13g2_nand2_1 _178_ (.Y(_029_),
    .A(\held[0] ),
    .B(dout[0]));
 sg13g2_xor2_1 _179_ (.B(dout[1]),
    .A(\held[1] ),
    .X(_030_));
 sg13g2_xnor2_1 _180_ (.Y(_003_),
    .A(_029_),
    .B(_030_));
 sg13g2_xor2_1 _181_ (.B(dout[0]),
    .A(\held[0] ),
    .X(_000_));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_8 clkbuf_3_0__f_clk (.A(clknet_0_clk),
    .X(clknet_3_0__leaf_clk));
 sg13g2_buf_8 clkbuf_3_1__f_clk (.A(clknet_0_clk),
    .X(clknet_3_1__leaf_clk));
 sg13g2_buf_8 clkbuf_3_2__f_clk (.A(clknet_0_clk),
    .X(clknet_3_2__leaf_clk));
 sg13g2_buf_8 clkbuf_3_3__f_clk (.A(clknet_0_clk),
    .X(clknet_3_3__leaf_clk));
 sg13g2_buf_8 clkbuf_3_4__f_clk (.A(clknet_0_clk),
    .X(clknet_3_4__leaf_clk));
 sg13g2_buf_8 clkbuf_3_5__f_clk (.A(clknet_0_clk),
    .X(clknet_3_5__leaf_clk));
 sg13g2_buf_8 clkbuf_3_6__f_clk (.A(clknet_0_clk),
    .X(clknet_3_6__leaf_clk));
 sg13g2_buf_8 clkbuf_3_7__f_clk (.A(clknet_0_clk),
    .X(clknet_3_7__leaf_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 clkload2 (.A(clknet_3_2__leaf_clk));
 sg13g2_buf_4 clkload3 (.A(clknet_3_3__leaf_clk));
 sg13g2_buf_1 clkload4 (.A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 clkload5 (.A(clknet_3_5__leaf_clk));
 sg13g2_buf_1 clkload6 (.A(clknet_3_6__leaf_clk));
 tumble_tdff_1 \held[0]$_DFF_P_  (.Q(\held[0] ),
    .CLK(clknet_3_0__leaf_clk),
    .D(din[0]));
 tumble_tdff_1 \held[10]$_DFF_P_  (.Q(\held[10] ),
    .CLK(clknet_3_5__leaf_clk),
    .D(din[10]));
 tumble_tdff_1 \held[11]$_DFF_P_  (.Q(\held[11] ),
    .CLK(clknet_3_5__leaf_clk),
    .D(din[11]));
 tumble_tdff_1 \held[1]$_DFF_P_  (.Q(\held[1] ),
    .CLK(clknet_3_0__leaf_clk),
    .D(din[1]));
 tumble_tdff_1 \held[2]$_DFF_P_  (.Q(\held[2] ),
    .CLK(clknet_3_2__leaf_clk),
    .D(din[2]));
 tumble_tdff_1 \held[3]$_DFF_P_  (.Q(\held[3] ),
    .CLK(clknet_3_1__leaf_clk),
    .D(din[3]));
 tumble_tdff_1 \held[4]$_DFF_P_  (.Q(\held[4] ),
    .CLK(clknet_3_1__leaf_clk),
    .D(din[4]));
 tumble_tdff_1 \held[5]$_DFF_P_  (.Q(\held[5] ),
    .CLK(clknet_3_7__leaf_clk),
    .D(din[5]));
 tumble_tdff_1 \held[6]$_DFF_P_  (.Q(\held[6] ),
    .CLK(clknet_3_1__leaf_clk),
    .D(din[6]));
 tumble_tdff_1 \held[7]$_DFF_P_  (.Q(\held[7] ),
    .CLK(clknet_3_4__leaf_clk),
    .D(din[7]));
 tumble_tdff_1 \held[8]$_DFF_P_  (.Q(\held[8] ),
    .CLK(clknet_3_4__leaf_clk),
    .D(din[8]));
 tumble_tdff_1 \held[9]$_DFF_P_  (.Q(\held[9] ),
    .CLK(clknet_3_5__leaf_clk),
    .D(din[9]));
 tumble_maj3_1 maj3_1_0 (.X(\maj3_1_X[0] ),
    .A(\held[0] ),
    .B(dout[0]),
    .C(\held[1] ));
 tumble_maj3_1 maj3_1_1 (.X(\maj3_1_X[1] ),
    .A(dout[1]),
    .B(\held[2] ),
    .C(dout[2]));
 tumble_maj3_1 maj3_1_2 (.X(\maj3_1_X[2] ),
    .A(\held[3] ),
    .B(dout[3]),
    .C(\held[4] ));
 tumble_maj3_1 maj3_1_3 (.X(\maj3_1_X[3] ),
    .A(dout[4]),
    .B(\held[5] ),
    .C(dout[5]));
 tumble_tdff_1 \maj3_1_X_q[0]$_DFF_P_  (.Q(dout[12]),
    .CLK(clknet_3_2__leaf_clk),
    .D(\maj3_1_X[0] ));
 tumble_tdff_1 \maj3_1_X_q[1]$_DFF_P_  (.Q(dout[13]),
    .CLK(clknet_3_3__leaf_clk),
    .D(\maj3_1_X[1] ));
 tumble_tdff_1 \maj3_1_X_q[2]$_DFF_P_  (.Q(dout[14]),
    .CLK(clknet_3_6__leaf_clk),
    .D(\maj3_1_X[2] ));
 tumble_tdff_1 \maj3_1_X_q[3]$_DFF_P_  (.Q(dout[15]),
    .CLK(clknet_3_6__leaf_clk),
    .D(\maj3_1_X[3] ));
 sg13g2_buf_1 place2 (.A(dout[4]),
    .X(net2));
 tumble_tdfr_1 \sum[0]$_DFF_PN0_  (.Q(dout[0]),
    .CLK(clknet_3_2__leaf_clk),
    .D(_000_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[10]$_DFF_PN0_  (.Q(dout[10]),
    .CLK(clknet_3_7__leaf_clk),
    .D(_001_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[11]$_DFF_PN0_  (.Q(dout[11]),
    .CLK(clknet_3_7__leaf_clk),
    .D(_002_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[1]$_DFF_PN0_  (.Q(dout[1]),
    .CLK(clknet_3_0__leaf_clk),
    .D(_003_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[2]$_DFF_PN0_  (.Q(dout[2]),
    .CLK(clknet_3_0__leaf_clk),
    .D(_004_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[3]$_DFF_PN0_  (.Q(dout[3]),
    .CLK(clknet_3_1__leaf_clk),
    .D(_005_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[4]$_DFF_PN0_  (.Q(dout[4]),
    .CLK(clknet_3_6__leaf_clk),
    .D(_006_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[5]$_DFF_PN0_  (.Q(dout[5]),
    .CLK(clknet_3_6__leaf_clk),
    .D(_007_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[6]$_DFF_PN0_  (.Q(dout[6]),
    .CLK(clknet_3_4__leaf_clk),
    .D(_008_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[7]$_DFF_PN0_  (.Q(dout[7]),
    .CLK(clknet_3_4__leaf_clk),
    .D(_009_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[8]$_DFF_PN0_  (.Q(dout[8]),
    .CLK(clknet_3_5__leaf_clk),
    .D(_010_),
    .RN(rst_n));
 tumble_tdfr_1 \sum[9]$_DFF_PN0_  (.Q(dout[9]),
    .CLK(clknet_3_7__leaf_clk),
    .D(_011_),
    .RN(rst_n));
 tumble_tfilt_d1 tfilt_d1_0 (.X(\tfilt_d1_X[0] ),
    .A(dout[1]));
 tumble_tfilt_d1 tfilt_d1_1 (.X(\tfilt_d1_X[1] ),
    .A(\held[2] ));
 tumble_tfilt_d1 tfilt_d1_2 (.X(\tfilt_d1_X[2] ),
    .A(dout[2]));
 tumble_tfilt_d1 tfilt_d1_3 (.X(\tfilt_d1_X[3] ),
    .A(\held[3] ));
 tumble_tdff_1 \tfilt_d1_X_q[0]$_DFF_P_  (.Q(dout[16]),
    .CLK(clknet_3_2__leaf_clk),
    .D(\tfilt_d1_X[0] ));
 tumble_tdff_1 \tfilt_d1_X_q[1]$_DFF_P_  (.Q(dout[17]),
    .CLK(clknet_3_3__leaf_clk),
    .D(\tfilt_d1_X[1] ));
 tumble_tdff_1 \tfilt_d1_X_q[2]$_DFF_P_  (.Q(dout[18]),
    .CLK(clknet_3_3__leaf_clk),
    .D(\tfilt_d1_X[2] ));
 tumble_tdff_1 \tfilt_d1_X_q[3]$_DFF_P_  (.Q(dout[19]),
    .CLK(clknet_3_3__leaf_clk),
    .D(\tfilt_d1_X[3] ));
endmodule
