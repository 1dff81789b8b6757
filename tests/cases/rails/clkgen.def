# requal_clkgen as routed by OpenROAD with its Metal2 follow pins, without its fillers, pins, signal nets and VBN nets
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN requal_clkgen ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 273600 126000 ) ;
ROW ROW_0 requal_site 50400 25200 N DO 360 BY 1 STEP 480 0 ;
ROW ROW_1 requal_site 50400 50400 FS DO 360 BY 1 STEP 480 0 ;
ROW ROW_2 requal_site 50400 75600 N DO 360 BY 1 STEP 480 0 ;
VIAS 4 ;
    - via1_2_172800_2400_5_360_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 145 5 145  + ROWCOL 5 360  ;
    - via2_3_1500_2400_5_3_480_480 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 145 50 5  + ROWCOL 5 3  ;
    - via3_4_1500_2400_5_3_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 175 50  + ROWCOL 5 3  ;
    - via4_5_1500_2400_5_3_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 175 50 50 145  + ROWCOL 5 3  ;
END VIAS
COMPONENTS 10 ;
    - bias_row0 requal_bias + FIXED ( 50400 25200 ) N ;
    - bias_row1 requal_bias + FIXED ( 50400 50400 ) FS ;
    - bias_row2 requal_bias + FIXED ( 50400 75600 ) N ;
    - clock_input requal_buf_2 + PLACED ( 178080 50400 ) FS ;
    - clock_output requal_buf_2 + PLACED ( 147360 50400 ) FS ;
    - clock_stage1 requal_buf_2 + PLACED ( 178080 25200 ) N ;
    - clock_stage2 requal_buf_2 + PLACED ( 178080 75600 ) N ;
    - data_input requal_buf_2 + PLACED ( 118560 50400 ) FS ;
    - data_output requal_buf_2 + PLACED ( 132960 25200 ) N ;
    - retime requal_dlat_2 + PLACED ( 128160 75600 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal5 2400 + SHAPE STRIPE ( 50400 100800 ) ( 223200 100800 )
      NEW Metal5 2400 + SHAPE STRIPE ( 50400 50400 ) ( 223200 50400 )
      NEW Metal4 1500 + SHAPE STRIPE ( 221670 49200 ) ( 221670 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 207750 49200 ) ( 207750 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 193830 49200 ) ( 193830 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 179910 49200 ) ( 179910 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 165990 49200 ) ( 165990 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 152070 49200 ) ( 152070 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 138150 49200 ) ( 138150 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 124230 49200 ) ( 124230 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 110310 49200 ) ( 110310 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 96390 49200 ) ( 96390 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 82470 49200 ) ( 82470 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 68550 49200 ) ( 68550 102000 )
      NEW Metal4 1500 + SHAPE STRIPE ( 54630 49200 ) ( 54630 102000 )
      NEW Metal2 2400 + SHAPE FOLLOWPIN ( 50400 100800 ) ( 223200 100800 )
      NEW Metal2 2400 + SHAPE FOLLOWPIN ( 50400 50400 ) ( 223200 50400 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 50400 100800 ) ( 223200 100800 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 50400 50400 ) ( 223200 50400 )
      NEW Metal4 0 + SHAPE STRIPE ( 221670 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 221670 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 207750 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 207750 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 193830 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 193830 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 179910 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 179910 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 165990 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 165990 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 152070 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 152070 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 138150 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 138150 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 124230 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 124230 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 110310 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 110310 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 96390 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 96390 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 82470 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 82470 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 68550 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 68550 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 54630 100800 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 54630 50400 ) via4_5_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 221670 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 221670 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 221670 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 221670 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 207750 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 207750 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 207750 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 207750 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 193830 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 193830 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 193830 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 193830 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 179910 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 179910 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 179910 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 179910 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 165990 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 165990 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 165990 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 165990 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 152070 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 152070 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 152070 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 152070 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 138150 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 138150 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 138150 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 138150 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 124230 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 124230 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 124230 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 124230 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 110310 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 110310 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 110310 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 110310 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 96390 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 96390 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 96390 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 96390 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 82470 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 82470 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 82470 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 82470 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 68550 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 68550 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 68550 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 68550 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 54630 100800 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 54630 100800 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 54630 50400 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 54630 50400 ) via2_3_1500_2400_5_3_480_480
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 136800 100800 ) via1_2_172800_2400_5_360_480_480
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 136800 50400 ) via1_2_172800_2400_5_360_480_480 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal5 2400 + SHAPE STRIPE ( 50400 75600 ) ( 223200 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 50400 25200 ) ( 223200 25200 )
      NEW Metal4 1500 + SHAPE STRIPE ( 218970 24000 ) ( 218970 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 205050 24000 ) ( 205050 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 191130 24000 ) ( 191130 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 177210 24000 ) ( 177210 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 163290 24000 ) ( 163290 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 149370 24000 ) ( 149370 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 135450 24000 ) ( 135450 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 121530 24000 ) ( 121530 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 107610 24000 ) ( 107610 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 93690 24000 ) ( 93690 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 79770 24000 ) ( 79770 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 65850 24000 ) ( 65850 76800 )
      NEW Metal4 1500 + SHAPE STRIPE ( 51930 24000 ) ( 51930 76800 )
      NEW Metal2 2400 + SHAPE FOLLOWPIN ( 50400 75600 ) ( 223200 75600 )
      NEW Metal2 2400 + SHAPE FOLLOWPIN ( 50400 25200 ) ( 223200 25200 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 50400 75600 ) ( 223200 75600 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 50400 25200 ) ( 223200 25200 )
      NEW Metal4 0 + SHAPE STRIPE ( 218970 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 218970 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 205050 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 205050 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 191130 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 191130 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 177210 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 177210 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 163290 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 163290 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 149370 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 149370 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 135450 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 135450 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 121530 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 121530 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 107610 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 107610 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 93690 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 93690 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 79770 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 79770 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 65850 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 65850 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 51930 75600 ) via4_5_1500_2400_5_3_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 51930 25200 ) via4_5_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 218970 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 218970 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 218970 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 218970 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 205050 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 205050 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 205050 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 205050 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 191130 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 191130 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 191130 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 191130 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 177210 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 177210 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 177210 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 177210 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 163290 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 163290 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 163290 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 163290 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 149370 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 149370 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 149370 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 149370 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 135450 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 135450 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 135450 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 135450 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 121530 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 121530 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 121530 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 121530 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 107610 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 107610 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 107610 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 107610 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 93690 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 93690 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 93690 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 93690 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 79770 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 79770 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 79770 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 79770 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 65850 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 65850 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 65850 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 65850 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 51930 75600 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 51930 75600 ) via2_3_1500_2400_5_3_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 51930 25200 ) via3_4_1500_2400_5_3_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 51930 25200 ) via2_3_1500_2400_5_3_480_480
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 136800 75600 ) via1_2_172800_2400_5_360_480_480
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 136800 25200 ) via1_2_172800_2400_5_360_480_480 ;
END SPECIALNETS
END DESIGN
