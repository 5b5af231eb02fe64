# Sub-step engine of the interpolator

namespace eval ::interp_logic {
    # tracks in each row, bottom row first, and the width of the rails
    variable row_tracks {16 17 12}
    variable width 186.50

    # Devices, an nfet and a pfet on one gate net sharing the columns of a slot. The bottom row
    # holds the target latches and the compare of the pins, the middle row the target encoders,
    # the compare and next-state multiplexer of each bit and the flag logic, and the top row
    # the select drivers, the state flip-flops round their clock gate, the delay chain and the
    # flag flip-flop. Each entry: name, row, left contact column, gate contact column, left
    # net, gate, right net and width (um).
    variable devices {
        MP137  0    2.60    3.92 n_134    ldi      lh2b     0.84
        MN130  0    3.04    3.92 lh2b     ldi      n_127    0.42
        MP128  0    4.48    5.36 vdd      th2      n_126    0.84
        MN131  0    4.48    5.36 n_127    th2      vss      0.42
        MP129  0    5.92    7.24 n_126    ldb      lh2b     0.84
        MN138  0    6.36    7.24 lh2b     ldb      n_135    0.42
        MP136  0    7.80    8.68 vdd      lh2      n_134    0.84
        MN139  0    7.80    8.68 n_135    lh2      vss      0.42
        MP133  0    9.24    9.24 vdd      lh2b     lh2      0.84
        MN132  0    9.24    9.24 vss      lh2b     lh2      0.42
        MP707  0   10.24   11.56 lc2_w    ldi      lc2b     0.84
        MN702  0   10.68   11.56 lc2b     ldi      lc2_v    0.42
        MP700  0   12.12   13.00 vdd      tg1      lc2_u    0.84
        MN703  0   12.12   13.00 lc2_v    tg1      vss      0.42
        MP701  0   13.56   14.88 lc2_u    ldb      lc2b     0.84
        MN708  0   14.00   14.88 lc2b     ldb      lc2_k    0.42
        MP706  0   15.44   16.32 vdd      lc2      lc2_w    0.84
        MN709  0   15.44   16.32 lc2_k    lc2      vss      0.42
        MP705  0   16.88   16.88 vdd      lc2b     lc2      0.84
        MN704  0   16.88   16.88 vss      lc2b     lc2      0.42
        MP95   0   17.88   19.20 n_92     ldi      lg2b     0.84
        MN88   0   18.32   19.20 lg2b     ldi      n_85     0.42
        MP86   0   19.76   20.64 vdd      target4  n_84     0.84
        MN89   0   19.76   20.64 n_85     target4  vss      0.42
        MP87   0   21.20   22.52 n_84     ldb      lg2b     0.84
        MN96   0   21.64   22.52 lg2b     ldb      n_93     0.42
        MP94   0   23.08   23.96 vdd      lg2      n_92     0.84
        MN97   0   23.08   23.96 n_93     lg2      vss      0.42
        MP91   0   24.52   24.52 vdd      lg2b     lg2      0.84
        MN90   0   24.52   24.52 vss      lg2b     lg2      0.42
        MP389  0   25.52   26.84 n_384    g2       vdd      1.68
        MN385  0   25.96   26.84 n_382    g2       pa2      0.84
        MP390  0   27.40   28.28 vdd      t4b      n_384    1.68
        MN386  0   27.40   28.28 n_382    t4b      vss      0.84
        MP391  0   28.84   30.16 n_384    g2b      pa2      1.68
        MN387  0   29.28   30.16 pa2      g2b      n_383    0.84
        MP392  0   30.72   32.04 n_384    target4  pa2      1.68
        MN388  0   31.16   32.04 vss      target4  n_383    0.84
        MP678  0   32.60   33.92 pb2_z    g2       vdd      0.84
        MN674  0   33.04   33.92 pb2_x    g2       pb2      0.42
        MP679  0   34.48   35.36 vdd      th2b     pb2_z    0.84
        MN675  0   34.48   35.36 pb2_x    th2b     vss      0.42
        MP680  0   35.92   37.24 pb2_z    g2b      pb2      0.84
        MN676  0   36.36   37.24 pb2      g2b      pb2_y    0.42
        MP681  0   37.80   39.12 pb2_z    th2      pb2      0.84
        MN677  0   38.24   39.12 vss      th2      pb2_y    0.42
        MP151  0   39.68   41.00 n_148    ldi      lh1b     0.84
        MN144  0   40.12   41.00 lh1b     ldi      n_141    0.42
        MP142  0   41.56   42.44 vdd      th1      n_140    0.84
        MN145  0   41.56   42.44 n_141    th1      vss      0.42
        MP143  0   43.00   44.32 n_140    ldb      lh1b     0.84
        MN152  0   43.44   44.32 lh1b     ldb      n_149    0.42
        MP150  0   44.88   45.76 vdd      lh1      n_148    0.84
        MN153  0   44.88   45.76 n_149    lh1      vss      0.42
        MP147  0   46.32   46.32 vdd      lh1b     lh1      0.84
        MN146  0   46.32   46.32 vss      lh1b     lh1      0.42
        MP717  0   47.32   48.64 lc1_w    ldi      lc1b     0.84
        MN712  0   47.76   48.64 lc1b     ldi      lc1_v    0.42
        MP710  0   49.20   50.08 vdd      t4b      lc1_u    0.84
        MN713  0   49.20   50.08 lc1_v    t4b      vss      0.42
        MP711  0   50.64   51.96 lc1_u    ldb      lc1b     0.84
        MN718  0   51.08   51.96 lc1b     ldb      lc1_k    0.42
        MP716  0   52.52   53.40 vdd      lc1      lc1_w    0.84
        MN719  0   52.52   53.40 lc1_k    lc1      vss      0.42
        MP715  0   53.96   53.96 vdd      lc1b     lc1      0.84
        MN714  0   53.96   53.96 vss      lc1b     lc1      0.42
        MP109  0   54.96   56.28 n_106    ldi      lg1b     0.84
        MN102  0   55.40   56.28 lg1b     ldi      n_99     0.42
        MP100  0   56.84   57.72 vdd      tg1      n_98     0.84
        MN103  0   56.84   57.72 n_99     tg1      vss      0.42
        MP101  0   58.28   59.60 n_98     ldb      lg1b     0.84
        MN110  0   58.72   59.60 lg1b     ldb      n_107    0.42
        MP108  0   60.16   61.04 vdd      lg1      n_106    0.84
        MN111  0   60.16   61.04 n_107    lg1      vss      0.42
        MP105  0   61.60   61.60 vdd      lg1b     lg1      0.84
        MN104  0   61.60   61.60 vss      lg1b     lg1      0.42
        MP411  0   62.60   63.92 n_406    g1       vdd      1.68
        MN407  0   63.04   63.92 n_404    g1       pa1      0.84
        MP412  0   64.48   65.36 vdd      tg1b     n_406    1.68
        MN408  0   64.48   65.36 n_404    tg1b     vss      0.84
        MP413  0   65.92   67.24 n_406    g1b      pa1      1.68
        MN409  0   66.36   67.24 pa1      g1b      n_405    0.84
        MP414  0   67.80   69.12 n_406    tg1      pa1      1.68
        MN410  0   68.24   69.12 vss      tg1      n_405    0.84
        MP670  0   69.68   71.00 pb1_z    g1       vdd      0.84
        MN666  0   70.12   71.00 pb1_x    g1       pb1      0.42
        MP671  0   71.56   72.44 vdd      th1b     pb1_z    0.84
        MN667  0   71.56   72.44 pb1_x    th1b     vss      0.42
        MP672  0   73.00   74.32 pb1_z    g1b      pb1      0.84
        MN668  0   73.44   74.32 pb1      g1b      pb1_y    0.42
        MP673  0   74.88   76.20 pb1_z    th1      pb1      0.84
        MN669  0   75.32   76.20 vss      th1      pb1_y    0.42
        MP165  0   76.76   78.08 n_162    ldi      lh0b     0.84
        MN158  0   77.20   78.08 lh0b     ldi      n_155    0.42
        MP156  0   78.64   79.52 vdd      t3b      n_154    0.84
        MN159  0   78.64   79.52 n_155    t3b      vss      0.42
        MP157  0   80.08   81.40 n_154    ldb      lh0b     0.84
        MN166  0   80.52   81.40 lh0b     ldb      n_163    0.42
        MP164  0   81.96   82.84 vdd      lh0      n_162    0.84
        MN167  0   81.96   82.84 n_163    lh0      vss      0.42
        MP161  0   83.40   83.40 vdd      lh0b     lh0      0.84
        MN160  0   83.40   83.40 vss      lh0b     lh0      0.42
        MP727  0   84.40   85.72 lc0_w    ldi      lc0b     0.84
        MN722  0   84.84   85.72 lc0b     ldi      lc0_v    0.42
        MP720  0   86.28   87.16 vdd      tg0b     lc0_u    0.84
        MN723  0   86.28   87.16 lc0_v    tg0b     vss      0.42
        MP721  0   87.72   89.04 lc0_u    ldb      lc0b     0.84
        MN728  0   88.16   89.04 lc0b     ldb      lc0_k    0.42
        MP726  0   89.60   90.48 vdd      lc0      lc0_w    0.84
        MN729  0   89.60   90.48 lc0_k    lc0      vss      0.42
        MP725  0   91.04   91.04 vdd      lc0b     lc0      0.84
        MN724  0   91.04   91.04 vss      lc0b     lc0      0.42
        MP123  0   92.04   93.36 n_120    ldi      lg0b     0.84
        MN116  0   92.48   93.36 lg0b     ldi      n_113    0.42
        MP114  0   93.92   94.80 vdd      tg0      n_112    0.84
        MN117  0   93.92   94.80 n_113    tg0      vss      0.42
        MP115  0   95.36   96.68 n_112    ldb      lg0b     0.84
        MN124  0   95.80   96.68 lg0b     ldb      n_121    0.42
        MP122  0   97.24   98.12 vdd      lg0      n_120    0.84
        MN125  0   97.24   98.12 n_121    lg0      vss      0.42
        MP119  0   98.68   98.68 vdd      lg0b     lg0      0.84
        MN118  0   98.68   98.68 vss      lg0b     lg0      0.42
        MP433  0   99.68  101.00 n_428    g0       vdd      1.68
        MN429  0  100.12  101.00 n_426    g0       pa0      0.84
        MP434  0  101.56  102.44 vdd      tg0b     n_428    1.68
        MN430  0  101.56  102.44 n_426    tg0b     vss      0.84
        MP435  0  103.00  104.32 n_428    g0b      pa0      1.68
        MN431  0  103.44  104.32 pa0      g0b      n_427    0.84
        MP436  0  104.88  106.20 n_428    tg0      pa0      1.68
        MN432  0  105.32  106.20 vss      tg0      n_427    0.84
        MP662  0  106.76  108.08 pb0_z    g0       vdd      0.84
        MN658  0  107.20  108.08 pb0_x    g0       pb0      0.42
        MP663  0  108.64  109.52 vdd      target3  pb0_z    0.84
        MN659  0  108.64  109.52 pb0_x    target3  vss      0.42
        MP664  0  110.08  111.40 pb0_z    g0b      pb0      0.84
        MN660  0  110.52  111.40 pb0      g0b      pb0_y    0.42
        MP665  0  111.96  113.28 pb0_z    t3b      pb0      0.84
        MN661  0  112.40  113.28 vss      t3b      pb0_y    0.42
        MP6    0  113.84  113.84 vdd      load     ldb      0.84
        MN5    0  113.84  113.84 vss      load     ldb      0.42
        MP8    0  114.84  114.84 vdd      ldb      ldi      1.68
        MN7    0  114.84  114.84 vss      ldb      ldi      0.84
        MP453  0  115.84  116.72 vdd      pa2      eqpab    0.84
        MN450  0  115.84  116.72 n_448    pa2      eqpab    1.26
        MP454  0  117.28  118.60 eqpab    pa1      vdd      0.84
        MN451  0  117.72  118.60 n_449    pa1      n_448    1.26
        MP455  0  119.16  120.04 vdd      pa0      eqpab    0.84
        MN452  0  119.16  120.04 n_449    pa0      vss      1.26
        MP685  0  120.60  121.48 vdd      pb2      eqpbb    0.84
        MN682  0  120.60  121.48 eqpbb_1  pb2      eqpbb    0.84
        MP686  0  122.04  123.36 eqpbb    pb1      vdd      0.84
        MN683  0  122.48  123.36 eqpbb_2  pb1      eqpbb_1  0.84
        MP687  0  123.92  124.80 vdd      pb0      eqpbb    0.84
        MN684  0  123.92  124.80 eqpbb_2  pb0      vss      0.84
        MP694  0  125.36  126.68 bq0      tk0      vdd      1.68
        MN688  0  125.80  126.68 bp0      tk0      brwpb    0.84
        MP695  0  127.24  128.12 vdd      c0b      bq0      1.68
        MN689  0  127.24  128.12 bp0      c0b      vss      0.84
        MP696  0  128.68  130.44 bq0      target1  bq1      1.68
        MN690  0  129.56  130.44 bp1      target1  brwpb    0.84
        MP697  0  131.00  132.32 bq0      c1b      bq1      1.68
        MN691  0  131.44  132.32 vss      c1b      bp1      0.84
        MP698  0  132.88  134.20 bq1      tk2      brwpb    1.68
        MN692  0  133.32  134.20 brwpb    tk2      bp2      0.84
        MP699  0  134.76  136.08 bq1      c2b      brwpb    1.68
        MN693  0  135.20  136.08 vss      c2b      bp2      0.84
        MP495  0  136.64  136.64 vdd      brwpb    brwp     2.52
        MN494  0  136.64  136.64 vss      brwpb    brwp     1.26
        MP40   0  137.64  138.52 vdd      target1  n_37     1.68
        MN38   0  137.64  138.52 tk0b     target1  vss      0.42
        MP41   0  139.08  139.96 n_37     target0  tk0b     1.68
        MN39   0  139.08  139.96 vss      target0  tk0b     0.42
        MP43   0  140.52  140.52 vdd      tk0b     tk0      0.84
        MN42   0  140.52  140.52 vss      tk0b     tk0      0.42
        MP47   0  141.52  142.40 vdd      target1  tk2b     0.84
        MN45   0  141.52  142.40 n_44     target1  tk2b     0.84
        MP48   0  142.96  143.84 vdd      target0  tk2b     0.84
        MN46   0  142.96  143.84 n_44     target0  vss      0.84
        MP50   0  144.40  144.40 vdd      tk2b     tk2      0.84
        MN49   0  144.40  144.40 vss      tk2b     tk2      0.42
        MP179  0  145.40  146.72 n_176    ldi      lk0b     0.84
        MN172  0  145.84  146.72 lk0b     ldi      n_169    0.42
        MP170  0  147.28  148.16 vdd      tk0      n_168    0.84
        MN173  0  147.28  148.16 n_169    tk0      vss      0.42
        MP171  0  148.72  150.04 n_168    ldb      lk0b     0.84
        MN180  0  149.16  150.04 lk0b     ldb      n_177    0.42
        MP178  0  150.60  151.48 vdd      lk0      n_176    0.84
        MN181  0  150.60  151.48 n_177    lk0      vss      0.42
        MP175  0  152.04  152.04 vdd      lk0b     lk0      0.84
        MN174  0  152.04  152.04 vss      lk0b     lk0      0.42
        MP193  0  153.04  154.36 n_190    ldi      lk1b     0.84
        MN186  0  153.48  154.36 lk1b     ldi      n_183    0.42
        MP184  0  154.92  155.80 vdd      target1  n_182    0.84
        MN187  0  154.92  155.80 n_183    target1  vss      0.42
        MP185  0  156.36  157.68 n_182    ldb      lk1b     0.84
        MN194  0  156.80  157.68 lk1b     ldb      n_191    0.42
        MP192  0  158.24  159.12 vdd      lk1      n_190    0.84
        MN195  0  158.24  159.12 n_191    lk1      vss      0.42
        MP189  0  159.68  159.68 vdd      lk1b     lk1      0.84
        MN188  0  159.68  159.68 vss      lk1b     lk1      0.42
        MP207  0  160.68  162.00 n_204    ldi      lk2b     0.84
        MN200  0  161.12  162.00 lk2b     ldi      n_197    0.42
        MP198  0  162.56  163.44 vdd      tk2      n_196    0.84
        MN201  0  162.56  163.44 n_197    tk2      vss      0.42
        MP199  0  164.00  165.32 n_196    ldb      lk2b     0.84
        MN208  0  164.44  165.32 lk2b     ldb      n_205    0.42
        MP206  0  165.88  166.76 vdd      lk2      n_204    0.84
        MN209  0  165.88  166.76 n_205    lk2      vss      0.42
        MP203  0  167.32  167.32 vdd      lk2b     lk2      0.84
        MN202  0  167.32  167.32 vss      lk2b     lk2      0.42
        MP10   1    2.60    2.60 vdd      target4  t4b      0.84
        MN9    1    2.60    2.60 vss      target4  t4b      0.42
        MP12   1    3.60    3.60 vdd      target3  t3b      0.84
        MN11   1    3.60    3.60 vss      target3  t3b      0.42
        MP14   1    4.60    4.60 vdd      target2  t2b      0.84
        MN13   1    4.60    4.60 vss      target2  t2b      0.42
        MP22   1    5.60    6.92 n_17     target4  vdd      1.68
        MN18   1    6.04    6.92 n_15     target4  tg1      0.84
        MP23   1    7.48    8.36 vdd      target3  n_17     1.68
        MN19   1    7.48    8.36 n_15     target3  vss      0.84
        MP24   1    8.92   10.24 n_17     t4b      tg1      1.68
        MN20   1    9.36   10.24 tg1      t4b      n_16     0.84
        MP25   1   10.80   12.12 n_17     t3b      tg1      1.68
        MN21   1   11.24   12.12 vss      t3b      n_16     0.84
        MP33   1   12.68   14.00 n_28     target3  vdd      1.68
        MN29   1   13.12   14.00 n_26     target3  tg0      0.84
        MP34   1   14.56   15.44 vdd      target2  n_28     1.68
        MN30   1   14.56   15.44 n_26     target2  vss      0.84
        MP35   1   16.00   17.32 n_28     t3b      tg0      1.68
        MN31   1   16.44   17.32 tg0      t3b      n_27     0.84
        MP36   1   17.88   19.20 n_28     t2b      tg0      1.68
        MN32   1   18.32   19.20 vss      t2b      n_27     0.84
        MP54   1   19.76   20.64 vdd      target3  w32b     0.84
        MN52   1   19.76   20.64 n_51     target3  w32b     0.84
        MP55   1   21.20   22.08 vdd      target2  w32b     0.84
        MN53   1   21.20   22.08 n_51     target2  vss      0.84
        MP57   1   22.64   22.64 vdd      w32b     w32      0.84
        MN56   1   22.64   22.64 vss      w32b     w32      0.42
        MP65   1   23.64   24.96 n_60     target4  vdd      1.68
        MN61   1   24.08   24.96 n_58     target4  th2      0.84
        MP66   1   25.52   26.40 vdd      w32      n_60     1.68
        MN62   1   25.52   26.40 n_58     w32      vss      0.84
        MP67   1   26.96   28.28 n_60     t4b      th2      1.68
        MN63   1   27.40   28.28 th2      t4b      n_59     0.84
        MP68   1   28.84   30.16 n_60     w32b     th2      1.68
        MN64   1   29.28   30.16 vss      w32b     n_59     0.84
        MP70   1   30.72   30.72 vdd      th2      th2b     0.84
        MN69   1   30.72   30.72 vss      th2      th2b     0.42
        MP72   1   31.72   31.72 vdd      tg0      tg0b     0.84
        MN71   1   31.72   31.72 vss      tg0      tg0b     0.42
        MP80   1   32.72   34.04 n_75     th2      vdd      1.68
        MN76   1   33.16   34.04 n_73     th2      th1      0.84
        MP81   1   34.60   35.48 vdd      tg0      n_75     1.68
        MN77   1   34.60   35.48 n_73     tg0      vss      0.84
        MP82   1   36.04   37.36 n_75     th2b     th1      1.68
        MN78   1   36.48   37.36 th1      th2b     n_74     0.84
        MP83   1   37.92   39.24 n_75     tg0b     th1      1.68
        MN79   1   38.36   39.24 vss      tg0b     n_74     0.84
        MP655  1   39.80   39.80 vdd      tg1      tg1b     0.84
        MN654  1   39.80   39.80 vss      tg1      tg1b     0.42
        MP657  1   40.80   40.80 vdd      th1      th1b     0.84
        MN656  1   40.80   40.80 vss      th1      th1b     0.42
        MP400  1   41.80   43.12 n_395    g2       vdd      1.68
        MN396  1   42.24   43.12 n_393    g2       eb2      0.84
        MP401  1   43.68   44.56 vdd      lh2b     n_395    1.68
        MN397  1   43.68   44.56 n_393    lh2b     vss      0.84
        MP402  1   45.12   46.44 n_395    g2b      eb2      1.68
        MN398  1   45.56   46.44 eb2      g2b      n_394    0.84
        MP403  1   47.00   48.32 n_395    lh2      eb2      1.68
        MN399  1   47.44   48.32 vss      lh2      n_394    0.84
        MP734  1   48.88   50.20 ec2_z    g2       vdd      1.68
        MN730  1   49.32   50.20 ec2_x    g2       ec2      0.84
        MP735  1   50.76   51.64 vdd      lc2b     ec2_z    1.68
        MN731  1   50.76   51.64 ec2_x    lc2b     vss      0.84
        MP736  1   52.20   53.52 ec2_z    g2b      ec2      1.68
        MN732  1   52.64   53.52 ec2      g2b      ec2_y    0.84
        MP737  1   54.08   55.40 ec2_z    lc2      ec2      1.68
        MN733  1   54.52   55.40 vss      lc2      ec2_y    0.84
        MP503  1   55.96   57.28 n_498    mvb      vdd      0.84
        MN499  1   56.40   57.28 n_496    mvb      ng2      0.42
        MP504  1   57.84   58.72 vdd      lg2      n_498    0.84
        MN500  1   57.84   58.72 n_496    lg2      vss      0.42
        MP505  1   59.28   60.60 n_498    mv       ng2      0.84
        MN501  1   59.72   60.60 ng2      mv       n_497    0.42
        MP506  1   61.16   62.48 n_498    dg2      ng2      0.84
        MN502  1   61.60   62.48 vss      dg2      n_497    0.42
        MP422  1   63.04   64.36 n_417    g1       vdd      1.68
        MN418  1   63.48   64.36 n_415    g1       eb1      0.84
        MP423  1   64.92   65.80 vdd      lh1b     n_417    1.68
        MN419  1   64.92   65.80 n_415    lh1b     vss      0.84
        MP424  1   66.36   67.68 n_417    g1b      eb1      1.68
        MN420  1   66.80   67.68 eb1      g1b      n_416    0.84
        MP425  1   68.24   69.56 n_417    lh1      eb1      1.68
        MN421  1   68.68   69.56 vss      lh1      n_416    0.84
        MP742  1   70.12   71.44 ec1_z    g1       vdd      1.68
        MN738  1   70.56   71.44 ec1_x    g1       ec1      0.84
        MP743  1   72.00   72.88 vdd      lc1b     ec1_z    1.68
        MN739  1   72.00   72.88 ec1_x    lc1b     vss      0.84
        MP744  1   73.44   74.76 ec1_z    g1b      ec1      1.68
        MN740  1   73.88   74.76 ec1      g1b      ec1_y    0.84
        MP745  1   75.32   76.64 ec1_z    lc1      ec1      1.68
        MN741  1   75.76   76.64 vss      lc1      ec1_y    0.84
        MP514  1   77.20   78.52 n_509    mvb      vdd      0.84
        MN510  1   77.64   78.52 n_507    mvb      ng1      0.42
        MP515  1   79.08   79.96 vdd      lg1      n_509    0.84
        MN511  1   79.08   79.96 n_507    lg1      vss      0.42
        MP516  1   80.52   81.84 n_509    mv       ng1      0.84
        MN512  1   80.96   81.84 ng1      mv       n_508    0.42
        MP517  1   82.40   83.72 n_509    dg1      ng1      0.84
        MN513  1   82.84   83.72 vss      dg1      n_508    0.42
        MP444  1   84.28   85.60 n_439    g0       vdd      1.68
        MN440  1   84.72   85.60 n_437    g0       eb0      0.84
        MP445  1   86.16   87.04 vdd      lh0b     n_439    1.68
        MN441  1   86.16   87.04 n_437    lh0b     vss      0.84
        MP446  1   87.60   88.92 n_439    g0b      eb0      1.68
        MN442  1   88.04   88.92 eb0      g0b      n_438    0.84
        MP447  1   89.48   90.80 n_439    lh0      eb0      1.68
        MN443  1   89.92   90.80 vss      lh0      n_438    0.84
        MP750  1   91.36   92.68 ec0_z    g0       vdd      1.68
        MN746  1   91.80   92.68 ec0_x    g0       ec0      0.84
        MP751  1   93.24   94.12 vdd      lc0b     ec0_z    1.68
        MN747  1   93.24   94.12 ec0_x    lc0b     vss      0.84
        MP752  1   94.68   96.00 ec0_z    g0b      ec0      1.68
        MN748  1   95.12   96.00 ec0      g0b      ec0_y    0.84
        MP753  1   96.56   97.88 ec0_z    lc0      ec0      1.68
        MN749  1   97.00   97.88 vss      lc0      ec0_y    0.84
        MP525  1   98.44   99.76 n_520    mvb      vdd      0.84
        MN521  1   98.88   99.76 n_518    mvb      ng0      0.42
        MP526  1  100.32  101.20 vdd      lg0      n_520    0.84
        MN522  1  100.32  101.20 n_518    lg0      vss      0.42
        MP527  1  101.76  103.08 n_520    mv       ng0      0.84
        MN523  1  102.20  103.08 ng0      mv       n_519    0.42
        MP528  1  103.64  104.96 n_520    dg0      ng0      0.84
        MN524  1  104.08  104.96 vss      dg0      n_519    0.42
        MP461  1  105.52  106.40 vdd      eb2      eqbb     0.84
        MN458  1  105.52  106.40 n_456    eb2      eqbb     1.26
        MP462  1  106.96  108.28 eqbb     eb1      vdd      0.84
        MN459  1  107.40  108.28 n_457    eb1      n_456    1.26
        MP463  1  108.84  109.72 vdd      eb0      eqbb     0.84
        MN460  1  108.84  109.72 n_457    eb0      vss      1.26
        MP757  1  110.28  111.16 vdd      ec2      eqcb     0.84
        MN754  1  110.28  111.16 eqcb_1   ec2      eqcb     1.26
        MP758  1  111.72  113.04 eqcb     ec1      vdd      0.84
        MN755  1  112.16  113.04 eqcb_2   ec1      eqcb_1   1.26
        MP759  1  113.60  114.48 vdd      ec0      eqcb     0.84
        MN756  1  113.60  114.48 eqcb_2   ec0      vss      1.26
        MP764  1  115.04  116.36 s2p      brwb     vdd      2.52
        MN760  1  115.48  116.36 s2n      brwb     small2   1.26
        MP765  1  116.92  118.24 s2p      eqcb     small2   2.52
        MN761  1  117.36  118.24 small2   eqcb     s2n      1.26
        MP766  1  118.80  119.68 vdd      brw      s2q      2.52
        MN762  1  118.80  119.68 s2n      brw      vss      1.26
        MP767  1  120.24  121.56 s2q      eqbb     small2   2.52
        MN763  1  120.68  121.56 vss      eqbb     s2n      1.26
        MP490  1  122.12  123.44 n_484    brwpb    vdd      2.52
        MN486  1  122.56  123.44 n_483    brwpb    smallp   1.26
        MP491  1  124.00  125.32 n_484    eqpbb    smallp   2.52
        MN487  1  124.44  125.32 smallp   eqpbb    n_483    1.26
        MP492  1  125.88  126.76 vdd      brwp     n_485    2.52
        MN488  1  125.88  126.76 n_483    brwp     vss      1.26
        MP493  1  127.32  128.64 n_485    eqpab    smallp   2.52
        MN489  1  127.76  128.64 vss      eqpab    n_483    1.26
        MP773  1  129.20  130.52 mf3      ldq      vdd      2.52
        MN768  1  129.64  130.52 mf1      ldq      mvd      0.84
        MP774  1  131.08  131.96 vdd      smallp   mf3      2.52
        MN769  1  131.08  131.96 mf1      smallp   vss      0.84
        MP777  1  132.52  133.84 mf4      small2   mvd      2.52
        MN770  1  132.96  133.84 mvd      small2   mf2      1.26
        MP776  1  134.40  136.16 mf3      mvb      mf4      2.52
        MN771  1  135.28  136.16 mf2      mvb      mvd      1.26
        MP775  1  136.72  138.04 mf3      ldqb     mvd      2.52
        MN772  1  137.16  138.04 vss      ldqb     mf2      1.26
        MP536  1  138.60  139.92 n_531    mvb      vdd      0.84
        MN532  1  139.04  139.92 n_529    mvb      nc0      0.42
        MP537  1  140.48  141.36 vdd      lk0      n_531    0.84
        MN533  1  140.48  141.36 n_529    lk0      vss      0.42
        MP538  1  141.92  143.24 n_531    mv       nc0      0.84
        MN534  1  142.36  143.24 nc0      mv       n_530    0.42
        MP539  1  143.80  145.12 n_531    c0       nc0      0.84
        MN535  1  144.24  145.12 vss      c0       n_530    0.42
        MP547  1  145.68  147.00 n_542    mvb      vdd      0.84
        MN543  1  146.12  147.00 n_540    mvb      nc1      0.42
        MP548  1  147.56  148.44 vdd      lk1      n_542    0.84
        MN544  1  147.56  148.44 n_540    lk1      vss      0.42
        MP549  1  149.00  150.32 n_542    mv       nc1      0.84
        MN545  1  149.44  150.32 nc1      mv       n_541    0.42
        MP550  1  150.88  152.20 n_542    c1       nc1      0.84
        MN546  1  151.32  152.20 vss      c1       n_541    0.42
        MP558  1  152.76  154.08 n_553    mvb      vdd      0.84
        MN554  1  153.20  154.08 n_551    mvb      nc2      0.42
        MP559  1  154.64  155.52 vdd      lk2      n_553    0.84
        MN555  1  154.64  155.52 n_551    lk2      vss      0.42
        MP560  1  156.08  157.40 n_553    mv       nc2      0.84
        MN556  1  156.52  157.40 nc2      mv       n_552    0.42
        MP561  1  157.96  159.28 n_553    c2       nc2      0.84
        MN557  1  158.40  159.28 vss      c2       n_552    0.42
        MP475  1  159.84  161.16 n_467    lk0      vdd      2.52
        MN469  1  160.28  161.16 n_464    lk0      brwb     0.84
        MP476  1  161.72  162.60 vdd      c0b      n_467    2.52
        MN470  1  161.72  162.60 n_464    c0b      vss      0.84
        MP477  1  163.16  164.92 n_467    lk1      n_468    2.52
        MN471  1  164.04  164.92 n_465    lk1      brwb     0.84
        MP478  1  165.48  166.80 n_467    c1b      n_468    2.52
        MN472  1  165.92  166.80 vss      c1b      n_465    0.84
        MP479  1  167.36  168.68 n_468    lk2      brwb     2.52
        MN473  1  167.80  168.68 brwb     lk2      n_466    0.84
        MP480  1  169.24  170.56 n_468    c2b      brwb     2.52
        MN474  1  169.68  170.56 vss      c2b      n_466    0.84
        MP482  1  171.12  171.12 vdd      brwb     brw      0.84
        MN481  1  171.12  171.12 vss      brwb     brw      0.42
        MP567  2    2.60    3.48 vdd      g2b      d0b      0.42
        MN564  2    2.60    3.48 n_562    g2b      d0b      0.84
        MP568  2    4.04    5.36 d0b      g1b      vdd      0.42
        MN565  2    4.48    5.36 n_563    g1b      n_562    0.84
        MP569  2    5.92    6.80 vdd      g0b      d0b      0.42
        MN566  2    5.92    6.80 n_563    g0b      vss      0.84
        MP571  2    7.36    7.36 vdd      d0b      d0       3
        MN570  2    7.36    7.36 vss      d0b      d0       1.26
        MP577  2    8.36    9.24 vdd      g2b      d1b      0.42
        MN574  2    8.36    9.24 n_572    g2b      d1b      0.84
        MP578  2    9.80   11.12 d1b      g1b      vdd      0.42
        MN575  2   10.24   11.12 n_573    g1b      n_572    0.84
        MP579  2   11.68   12.56 vdd      g0       d1b      0.42
        MN576  2   11.68   12.56 n_573    g0       vss      0.84
        MP581  2   13.12   13.12 vdd      d1b      d1       3
        MN580  2   13.12   13.12 vss      d1b      d1       1.26
        MP587  2   14.12   15.00 vdd      g2b      d2b      0.42
        MN584  2   14.12   15.00 n_582    g2b      d2b      0.84
        MP588  2   15.56   16.88 d2b      g1       vdd      0.42
        MN585  2   16.00   16.88 n_583    g1       n_582    0.84
        MP589  2   17.44   18.32 vdd      g0       d2b      0.42
        MN586  2   17.44   18.32 n_583    g0       vss      0.84
        MP591  2   18.88   18.88 vdd      d2b      d2       3
        MN590  2   18.88   18.88 vss      d2b      d2       1.26
        MP597  2   19.88   20.76 vdd      g2b      d3b      0.42
        MN594  2   19.88   20.76 n_592    g2b      d3b      0.84
        MP598  2   21.32   22.64 d3b      g1       vdd      0.42
        MN595  2   21.76   22.64 n_593    g1       n_592    0.84
        MP599  2   23.20   24.08 vdd      g0b      d3b      0.42
        MN596  2   23.20   24.08 n_593    g0b      vss      0.84
        MP601  2   24.64   24.64 vdd      d3b      d3       3
        MN600  2   24.64   24.64 vss      d3b      d3       1.26
        MP349  2   25.64   26.96 n_344    g2       vdd      1.68
        MN345  2   26.08   26.96 n_342    g2       dg0      0.84
        MP350  2   27.52   28.40 vdd      g1       n_344    1.68
        MN346  2   27.52   28.40 n_342    g1       vss      0.84
        MP351  2   28.96   30.28 n_344    g2b      dg0      1.68
        MN347  2   29.40   30.28 dg0      g2b      n_343    0.84
        MP352  2   30.84   32.16 n_344    g1b      dg0      1.68
        MN348  2   31.28   32.16 vss      g1b      n_343    0.84
        MP360  2   32.72   34.04 n_355    g1       vdd      1.68
        MN356  2   33.16   34.04 n_353    g1       dg1b     0.84
        MP361  2   34.60   35.48 vdd      g0b      n_355    1.68
        MN357  2   34.60   35.48 n_353    g0b      vss      0.84
        MP362  2   36.04   37.36 n_355    g2       dg1b     1.68
        MN358  2   36.48   37.36 dg1b     g2       n_354    0.84
        MP363  2   37.92   39.24 n_355    g0       dg1b     1.68
        MN359  2   38.36   39.24 vss      g0       n_354    0.84
        MP365  2   39.80   39.80 vdd      dg1b     dg1      0.84
        MN364  2   39.80   39.80 vss      dg1b     dg1      0.42
        MP373  2   40.80   42.12 k_5      g2       vdd      2.52
        MN366  2   41.24   42.12 k_1      g2       dg2b     0.84
        MP374  2   42.68   43.56 vdd      g0       k_5      2.52
        MN367  2   42.68   43.56 k_1      g0       vss      0.84
        MP375  2   44.12   45.88 k_5      g2       k_6      2.52
        MN368  2   45.00   45.88 k_2      g2       dg2b     0.84
        MP376  2   46.44   47.76 k_5      g1b      k_6      2.52
        MN369  2   46.88   47.76 vss      g1b      k_2      0.84
        MP377  2   48.32   49.64 k_6      g2b      dg2b     2.52
        MN370  2   48.76   49.64 dg2b     g2b      k_3      1.26
        MP378  2   50.20   51.96 k_6      g1b      dg2b     2.52
        MN371  2   51.08   51.96 k_4      g1b      k_3      1.26
        MP379  2   52.52   53.84 k_6      g0b      dg2b     2.52
        MN372  2   52.96   53.84 vss      g0b      k_4      1.26
        MP381  2   54.40   54.40 vdd      dg2b     dg2      0.84
        MN380  2   54.40   54.40 vss      dg2b     dg2      0.42
        MP607  2   55.40   56.28 vdd      g2       d4b      0.42
        MN604  2   55.40   56.28 n_602    g2       d4b      0.84
        MP608  2   56.84   58.16 d4b      g1       vdd      0.42
        MN605  2   57.28   58.16 n_603    g1       n_602    0.84
        MP609  2   58.72   59.60 vdd      g0b      d4b      0.42
        MN606  2   58.72   59.60 n_603    g0b      vss      0.84
        MP611  2   60.16   60.16 vdd      d4b      d4       3
        MN610  2   60.16   60.16 vss      d4b      d4       1.26
        MP617  2   61.16   62.04 vdd      g2       d5b      0.42
        MN614  2   61.16   62.04 n_612    g2       d5b      0.84
        MP618  2   62.60   63.92 d5b      g1       vdd      0.42
        MN615  2   63.04   63.92 n_613    g1       n_612    0.84
        MP619  2   64.48   65.36 vdd      g0       d5b      0.42
        MN616  2   64.48   65.36 n_613    g0       vss      0.84
        MP621  2   65.92   65.92 vdd      d5b      d5       3
        MN620  2   65.92   65.92 vss      d5b      d5       1.26
        MP627  2   66.92   67.80 vdd      g2       d6b      0.42
        MN624  2   66.92   67.80 n_622    g2       d6b      0.84
        MP628  2   68.36   69.68 d6b      g1b      vdd      0.42
        MN625  2   68.80   69.68 n_623    g1b      n_622    0.84
        MP629  2   70.24   71.12 vdd      g0       d6b      0.42
        MN626  2   70.24   71.12 n_623    g0       vss      0.84
        MP631  2   71.68   71.68 vdd      d6b      d6       3
        MN630  2   71.68   71.68 vss      d6b      d6       1.26
        MP637  2   72.68   73.56 vdd      g2       d7b      0.42
        MN634  2   72.68   73.56 n_632    g2       d7b      0.84
        MP638  2   74.12   75.44 d7b      g1b      vdd      0.42
        MN635  2   74.56   75.44 n_633    g1b      n_632    0.84
        MP639  2   76.00   76.88 vdd      g0b      d7b      0.42
        MN636  2   76.00   76.88 n_633    g0b      vss      0.84
        MP641  2   77.44   77.44 vdd      d7b      d7       3
        MN640  2   77.44   77.44 vss      d7b      d7       1.26
        MN240  2   78.44   79.32 n_237    gckb     m_234    0.42
        MP238  2   79.88   80.76 vdd      ng2      n_236    0.84
        MN241  2   79.88   80.76 n_237    ng2      vss      0.42
        MP239  2   81.32   82.20 n_236    gck      m_234    0.84
        MP243  2   82.76   82.76 vdd      m_234    mq_235   0.84
        MN242  2   82.76   82.76 vss      m_234    mq_235   0.42
        MN248  2   83.76   84.64 n_245    gck      g2       1.26
        MP246  2   85.20   86.08 vdd      mq_235   n_244    2.52
        MN249  2   85.20   86.08 n_245    mq_235   vss      1.26
        MP247  2   86.64   87.52 n_244    gckb     g2       2.52
        MP251  2   88.08   88.08 vdd      g2       g2b      2.52
        MN250  2   88.08   88.08 vss      g2       g2b      1.26
        MN258  2   89.08   89.96 n_255    gckb     m_252    0.42
        MP256  2   90.52   91.40 vdd      ng1      n_254    0.84
        MN259  2   90.52   91.40 n_255    ng1      vss      0.42
        MP257  2   91.96   92.84 n_254    gck      m_252    0.84
        MP261  2   93.40   93.40 vdd      m_252    mq_253   0.84
        MN260  2   93.40   93.40 vss      m_252    mq_253   0.42
        MN266  2   94.40   95.28 n_263    gck      g1       1.26
        MP264  2   95.84   96.72 vdd      mq_253   n_262    2.52
        MN267  2   95.84   96.72 n_263    mq_253   vss      1.26
        MP265  2   97.28   98.16 n_262    gckb     g1       2.52
        MP269  2   98.72   98.72 vdd      g1       g1b      2.52
        MN268  2   98.72   98.72 vss      g1       g1b      1.26
        MN276  2   99.72  100.60 n_273    gckb     m_270    0.42
        MP274  2  101.16  102.04 vdd      ng0      n_272    0.84
        MN277  2  101.16  102.04 n_273    ng0      vss      0.42
        MP275  2  102.60  103.48 n_272    gck      m_270    0.84
        MP279  2  104.04  104.04 vdd      m_270    mq_271   0.84
        MN278  2  104.04  104.04 vss      m_270    mq_271   0.42
        MN284  2  105.04  105.92 n_281    gck      g0       1.26
        MP282  2  106.48  107.36 vdd      mq_271   n_280    2.52
        MN285  2  106.48  107.36 n_281    mq_271   vss      1.26
        MP283  2  107.92  108.80 n_280    gckb     g0       2.52
        MP287  2  109.36  109.36 vdd      g0       g0b      2.52
        MN286  2  109.36  109.36 vss      g0       g0b      1.26
        MP221  2  110.36  111.68 n_218    ckb      ldqb     0.84
        MN214  2  110.80  111.68 ldqb     ckb      n_211    0.42
        MP212  2  112.24  113.12 vdd      load     n_210    0.84
        MN215  2  112.24  113.12 n_211    load     vss      0.42
        MP213  2  113.68  115.00 n_210    cki      ldqb     0.84
        MN222  2  114.12  115.00 ldqb     cki      n_219    0.42
        MP220  2  115.56  116.44 vdd      ldq      n_218    0.84
        MN223  2  115.56  116.44 n_219    ldq      vss      0.42
        MP217  2  117.00  117.00 vdd      ldqb     ldq      0.84
        MN216  2  117.00  117.00 vss      ldqb     ldq      0.42
        MP227  2  118.00  118.88 vdd      ckb      n_224    1.68
        MN225  2  118.00  118.88 gck      ckb      vss      0.42
        MP228  2  119.44  120.32 n_224    ldq      gck      1.68
        MN226  2  119.44  120.32 vss      ldq      gck      0.42
        MP232  2  120.88  121.76 vdd      cki      gckb     0.84
        MN230  2  120.88  121.76 n_229    cki      gckb     0.84
        MP233  2  122.32  123.20 vdd      ldqb     gckb     0.84
        MN231  2  122.32  123.20 n_229    ldqb     vss      0.84
        MP2    2  123.76  123.76 vdd      ck       ckb      2.52
        MN1    2  123.76  123.76 vss      ck       ckb      1.26
        MP4    2  124.76  124.76 vdd      ckb      cki      1.68
        MN3    2  124.76  124.76 vss      ckb      cki      0.84
        MP779  2  125.76  125.76 vdd      ckb      md1      0.84
        MN778  2  125.76  125.76 vss      ckb      md1      0.42
        MP781  2  126.76  126.76 vdd      md1      md2      0.84
        MN780  2  126.76  126.76 vss      md1      md2      0.42
        MP783  2  127.76  127.76 vdd      md2      md3      0.84
        MN782  2  127.76  127.76 vss      md2      md3      0.42
        MP785  2  128.76  128.76 vdd      md3      md4      0.84
        MN784  2  128.76  128.76 vss      md3      md4      0.42
        MP787  2  129.76  129.76 vdd      md4      md5      0.84
        MN786  2  129.76  129.76 vss      md4      md5      0.42
        MP789  2  130.76  130.76 vdd      md5      md6      0.84
        MN788  2  130.76  130.76 vss      md5      md6      0.42
        MP791  2  131.76  131.76 vdd      md6      md7      0.84
        MN790  2  131.76  131.76 vss      md6      md7      0.42
        MP793  2  132.76  132.76 vdd      md7      md8      0.84
        MN792  2  132.76  132.76 vss      md7      md8      0.42
        MP795  2  133.76  133.76 vdd      md8      mck      0.84
        MN794  2  133.76  133.76 vss      md8      mck      0.42
        MP797  2  134.76  134.76 vdd      mck      mckb     0.84
        MN796  2  134.76  134.76 vss      mck      mckb     0.42
        MN800  2  135.76  136.64 mv_v     mckb     mvm      0.42
        MP798  2  137.20  138.08 vdd      mvd      mv_u     0.84
        MN801  2  137.20  138.08 mv_v     mvd      vss      0.42
        MP799  2  138.64  139.52 mv_u     mck      mvm      0.84
        MP803  2  140.08  140.08 vdd      mvm      mvq      0.84
        MN802  2  140.08  140.08 vss      mvm      mvq      0.42
        MN806  2  141.08  141.96 mv_k     mck      mvb      1.26
        MP804  2  142.52  143.40 vdd      mvq      mv_w     2.52
        MN807  2  142.52  143.40 mv_k     mvq      vss      1.26
        MP805  2  143.96  144.84 mv_w     mckb     mvb      2.52
        MP809  2  145.40  145.40 vdd      mvb      mv       2.52
        MN808  2  145.40  145.40 vss      mvb      mv       1.26
        MN294  2  146.40  147.28 n_291    gckb     m_288    0.42
        MP292  2  147.84  148.72 vdd      nc0      n_290    0.84
        MN295  2  147.84  148.72 n_291    nc0      vss      0.42
        MP293  2  149.28  150.16 n_290    gck      m_288    0.84
        MP297  2  150.72  150.72 vdd      m_288    mq_289   0.84
        MN296  2  150.72  150.72 vss      m_288    mq_289   0.42
        MN302  2  151.72  152.60 n_299    gck      c0       1.26
        MP300  2  153.16  154.04 vdd      mq_289   n_298    2.52
        MN303  2  153.16  154.04 n_299    mq_289   vss      1.26
        MP301  2  154.60  155.48 n_298    gckb     c0       2.52
        MP305  2  156.04  156.04 vdd      c0       c0b      2.52
        MN304  2  156.04  156.04 vss      c0       c0b      1.26
        MP643  2  157.04  157.04 vdd      c0b      a0       3
        MN642  2  157.04  157.04 vss      c0b      a0       1.26
        MP645  2  158.04  158.04 vdd      c0       a0b      3
        MN644  2  158.04  158.04 vss      c0       a0b      1.26
        MN312  2  159.04  159.92 n_309    gckb     m_306    0.42
        MP310  2  160.48  161.36 vdd      nc1      n_308    0.84
        MN313  2  160.48  161.36 n_309    nc1      vss      0.42
        MP311  2  161.92  162.80 n_308    gck      m_306    0.84
        MP315  2  163.36  163.36 vdd      m_306    mq_307   0.84
        MN314  2  163.36  163.36 vss      m_306    mq_307   0.42
        MN320  2  164.36  165.24 n_317    gck      c1       1.26
        MP318  2  165.80  166.68 vdd      mq_307   n_316    2.52
        MN321  2  165.80  166.68 n_317    mq_307   vss      1.26
        MP319  2  167.24  168.12 n_316    gckb     c1       2.52
        MP323  2  168.68  168.68 vdd      c1       c1b      2.52
        MN322  2  168.68  168.68 vss      c1       c1b      1.26
        MP647  2  169.68  169.68 vdd      c1b      a1       3
        MN646  2  169.68  169.68 vss      c1b      a1       1.26
        MP649  2  170.68  170.68 vdd      c1       a1b      3
        MN648  2  170.68  170.68 vss      c1       a1b      1.26
        MN330  2  171.68  172.56 n_327    gckb     m_324    0.42
        MP328  2  173.12  174.00 vdd      nc2      n_326    0.84
        MN331  2  173.12  174.00 n_327    nc2      vss      0.42
        MP329  2  174.56  175.44 n_326    gck      m_324    0.84
        MP333  2  176.00  176.00 vdd      m_324    mq_325   0.84
        MN332  2  176.00  176.00 vss      m_324    mq_325   0.42
        MN338  2  177.00  177.88 n_335    gck      c2       1.26
        MP336  2  178.44  179.32 vdd      mq_325   n_334    2.52
        MN339  2  178.44  179.32 n_335    mq_325   vss      1.26
        MP337  2  179.88  180.76 n_334    gckb     c2       2.52
        MP341  2  181.32  181.32 vdd      c2       c2b      2.52
        MN340  2  181.32  181.32 vss      c2       c2b      1.26
        MP651  2  182.32  182.32 vdd      c2b      a2       3
        MN650  2  182.32  182.32 vss      c2b      a2       1.26
        MP653  2  183.32  183.32 vdd      c2       a2b      3
        MN652  2  183.32  183.32 vss      c2       a2b      1.26
    }

    # Metal2 tracks: net, row, track
    variable tracks {
        bq0 0 0   c1b 0 0   eqpbb_1 0 0   lc2_w 0 0   n_134 0 0   n_448 0 0
        t3b 0 0   bp0 0 1   c0b 0 1   eqpab 0 1   eqpbb 0 1   lc0_w 0 1
        lc1_w 0 1   lc2b 0 1   lh2b 0 1   lk1 0 1   lk2b 0 1   load 0 1
        n_106 0 1   n_120 0 1   n_148 0 1   n_162 0 1   n_384 0 1   n_406 0 1
        n_428 0 1   n_92 0 1   pb0_z 0 1   pb1_z 0 1   pb2_z 0 1   brwpb 0 2
        eqpbb_2 0 2   g0b 0 2   lc1b 0 2   lg1b 0 2   lh1b 0 2   n_127 0 2
        n_176 0 2   n_190 0 2   n_204 0 2   n_404 0 2   n_405 0 2   n_44 0 2
        n_449 0 2   pb1_x 0 2   pb1_y 0 2   th2 0 2   tk0b 0 2   ldi 0 3
        lk2 0 3   n_196 0 3   n_205 0 3   lc2_v 0 4   lh2 0 4   lk0 0 4
        lk1b 0 4   n_126 0 4   n_135 0 4   n_177 0 4   n_197 0 4   pb1 0 4
        tg1 0 4   tk0 0 4   ldb 0 5   bq1 0 6   c2b 0 6   lc1 0 6
        lc1_k 0 6   lc2_k 0 6   lc2_u 0 6   lg1 0 6   lg2b 0 6   n_107 0 6
        n_382 0 6   n_99 0 6   pa1 0 6   t4b 0 6   bp1 0 7   bp2 0 7
        brwp 0 7   lk0b 0 7   n_183 0 7   n_191 0 7   n_37 0 7   pb0_y 0 7
        target0 0 7   target3 0 7   g1 0 8   lc0b 0 8   lc1_v 0 8   lc2 0 8
        lg0b 0 8   lh0b 0 8   lh1 0 8   n_141 0 8   n_149 0 8   n_426 0 8
        n_427 0 8   n_85 0 8   n_98 0 8   pb0_x 0 8   pb2_x 0 8   pb2_y 0 8
        target1 0 8   target4 0 8   th1b 0 8   th2b 0 8   lg2 0 9   n_84 0 9
        n_93 0 9   pa2 0 9   tk2 0 9   g1b 0 10   g2 0 10   lc0_v 0 10
        lh0 0 10   n_155 0 10   n_163 0 10   n_169 0 10   n_182 0 10   pb0 0 10
        tg0b 0 10   tg1b 0 10   tk2b 0 10   n_168 0 11   n_383 0 11   pb2 0 11
        g0 0 12   g2b 0 12   n_154 0 12   th1 0 12   tg0 0 13   lc0 0 14
        lc0_k 0 14   lc0_u 0 14   lc1_u 0 14   lg0 0 14   n_113 0 14   n_121 0 14
        n_140 0 14   pa0 0 14   n_112 0 15   c0 1 0   c1b 1 0   c2b 1 0
        ec0_x 1 0   ec0_y 1 0   eqcb_1 1 0   g2b 1 0   lc1 1 0   lh0 1 0
        mf3 1 0   n_456 1 0   n_467 1 0   n_484 1 0   n_485 1 0   n_507 1 0
        n_508 1 0   n_520 1 0   n_531 1 0   n_552 1 0   n_59 1 0   s2p 1 0
        s2q 1 0   target4 1 0   ec1_z 1 1   eqbb 1 1   g0b 1 1   lk0 1 1
        mf1 1 1   mf4 1 1   n_416 1 1   n_468 1 1   n_483 1 1   n_518 1 1
        n_519 1 1   n_529 1 1   t4b 1 1   tg1b 1 1   th2b 1 1   c1 1 2
        dg0 1 2   eqcb 1 2   eqpab 1 2   mvd 1 2   n_457 1 2   n_542 1 2
        nc0 1 2   target3 1 2   w32 1 2   ec0_z 1 3   eqcb_2 1 3   lk1 1 3
        mf2 1 3   n_438 1 3   n_466 1 3   n_51 1 3   n_530 1 3   n_540 1 3
        n_60 1 3   ng0 1 3   s2n 1 3   smallp 1 3   t3b 1 3   tg0b 1 3
        c2 1 4   ec1_y 1 4   lc0 1 4   lg0 1 4   lh0b 1 4   n_509 1 4
        n_553 1 4   n_58 1 4   n_75 1 4   nc1 1 4   small2 1 4   target2 1 4
        th1b 1 4   brwb 1 5   dg2 1 5   ec2_z 1 5   g1b 1 5   lc0b 1 5
        n_395 1 5   n_415 1 5   n_439 1 5   n_498 1 5   n_73 1 5   n_74 1 5
        ng1 1 5   t2b 1 5   w32b 1 5   dg1 1 6   ec0 1 6   ec1_x 1 6
        ldqb 1 6   lh1 1 6   lk2 1 6   n_17 1 6   n_28 1 6   n_393 1 6
        n_437 1 6   n_541 1 6   n_551 1 6   th2 1 6   brw 1 7   ec1 1 7
        ec2_x 1 7   ec2_y 1 7   lh2b 1 7   n_15 1 7   n_394 1 7   n_417 1 7
        n_496 1 7   n_497 1 7   eb2 1 8   ldq 1 8   n_464 1 8   n_465 1 8
        nc2 1 8   tg1 1 8   brwpb 1 9   c0b 1 9   eb1 1 9   lc2 1 9
        n_16 1 9   n_26 1 9   ng2 1 9   brwp 1 10   ec2 1 10   eqpbb 1 10
        lh2 1 10   eb0 1 11   g2 1 11   lc1b 1 11   tg0 1 11   lg2 1 12
        mv 1 12   n_27 1 12   lc2b 1 13   mvb 1 13   g0 1 14   lh1b 1 14
        th1 1 14   lg1 1 15   g1 1 16   a0b 2 0   a2b 2 0   c0b 2 0
        c2b 2 0   g0b 2 0   ldqb 2 0   mck 2 0   md1 2 0   md3 2 0
        md5 2 0   md7 2 0   mq_289 2 0   mq_325 2 0   mv_w 2 0   n_291 2 0
        n_562 2 0   nc2 2 0   ck 2 1   d0b 2 1   g0 2 1   n_218 2 1
        n_224 2 1   n_229 2 1   n_572 2 1   a0 2 2   a1b 2 2   a2 2 2
        c1b 2 2   g2b 2 2   ldq 2 2   load 2 2   m_252 2 2   m_288 2 2
        mckb 2 2   md2 2 2   md4 2 2   md6 2 2   md8 2 2   mq_271 2 2
        mq_307 2 2   n_211 2 2   n_219 2 2   n_263 2 2   n_273 2 2   n_299 2 2
        n_309 2 2   n_326 2 2   n_335 2 2   a1 2 3   c2 2 3   ckb 2 3
        d0 2 3   d1b 2 3   d2 2 3   d3b 2 3   dg1 2 3   m_270 2 3
        mq_253 2 3   mvb 2 3   mvd 2 3   n_281 2 3   n_290 2 3   n_317 2 3
        n_327 2 3   n_344 2 3   n_355 2 3   n_563 2 3   n_582 2 3   nc1 2 3
        ng1 2 3   c0 2 4   c1 2 4   cki 2 4   g1b 2 4   m_306 2 4
        m_324 2 4   mv_v 2 4   mvq 2 4   n_210 2 4   n_272 2 4   n_280 2 4
        n_334 2 4   nc0 2 4   d1 2 5   d3 2 5   d5 2 5   d6b 2 5
        d7 2 5   dg2 2 5   k_3 2 5   k_5 2 5   m_234 2 5   mv 2 5
        mv_k 2 5   mvm 2 5   n_245 2 5   n_255 2 5   n_262 2 5   n_298 2 5
        n_308 2 5   n_316 2 5   n_342 2 5   n_343 2 5   n_353 2 5   n_354 2 5
        n_573 2 5   n_583 2 5   n_592 2 5   n_632 2 5   ng0 2 5   d2b 2 6
        d4 2 6   d5b 2 6   d6 2 6   d7b 2 6   dg0 2 6   dg1b 2 6
        gck 2 6   k_1 2 6   k_6 2 6   n_237 2 6   n_593 2 6   n_602 2 6
        n_622 2 6   g1 2 7   mv_u 2 7   g2 2 8   n_254 2 8   d4b 2 9
        dg2b 2 9   mq_235 2 9   ng2 2 9   gckb 2 10   k_2 2 10   k_4 2 10
        n_603 2 10   n_612 2 10   n_623 2 10   n_633 2 10   n_236 2 11   n_244 2 11
        n_613 2 11
    }

    # Metal3 risers: net, column, the edge that its port lies on
    variable risers {
        d0          7.40 top
        lh2b        9.00 -
        lh2         9.80 -
        d1         13.80 top
        target3    13.80 bottom
        target2    15.40 bottom
        lc2        16.20 -
        lc2b       17.00 -
        t3b        17.80 -
        d2         19.40 top
        target4    21.00 bottom
        d3         25.00 top
        lg2        25.00 -
        t4b        28.20 -
        th2        29.80 -
        g2b        30.60 -
        dg0        31.40 -
        tg0        34.60 -
        th2b       35.40 -
        tg1        39.40 -
        th1        41.00 -
        lh1        45.80 -
        lh1b       46.60 -
        g2         50.60 -
        lc1b       53.80 -
        lc1        54.60 -
        d4         60.20 top
        ng2        61.00 -
        lg1        61.80 -
        dg2        62.60 -
        g1         64.20 -
        tg1b       65.00 -
        d5         66.60 top
        g1b        67.40 -
        d6         72.20 top
        th1b       72.20 -
        g0b        77.00 -
        d7         77.80 top
        dg1        81.80 -
        ng1        82.60 -
        lh0b       83.40 -
        lh0        84.20 -
        g0         85.80 -
        tg0b       87.40 -
        lc0        90.60 -
        lc0b       91.40 -
        lg0        99.40 -
        ng0       101.80 -
        load      113.80 bottom
        ldqb      117.00 -
        eqpab     119.40 -
        ldq       120.20 -
        eqpbb     124.20 -
        brwpb     133.00 -
        mvd       135.40 -
        brwp      137.00 -
        mvb       140.20 -
        target1   142.60 bottom
        mv        143.40 -
        target0   144.20 bottom
        nc0       144.20 -
        nc1       151.40 -
        lk0       152.20 -
        c0        156.20 -
        c0b       157.00 -
        a0        157.80 top
        a0b       158.60 top
        nc2       159.40 -
        lk1       160.20 -
        lk2       167.40 -
        c1        168.20 -
        c1b       169.00 -
        a1        169.80 top
        a1b       171.40 top
        c2        181.00 -
        c2b       181.80 -
        a2        182.60 top
        a2b       183.40 top
        ck        184.20 top
    }
}

proc draw_interp_logic {} {
    namespace upvar ::interp_logic row_tracks row_tracks width width devices devices \
        tracks tracks risers risers
    load interp_logic -force

    # Set the row geometry (um), heights taken from the n-side rail of a row
    set pitch 0.44
    set n_top 1.85
    set track_pitch 0.46
    set track_first [expr {$n_top + 0.5}]

    # Paint a box in um
    set paint {{layer x1 y1 x2 y2} {
        box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }}
    # Paint a box in the coordinates of the caller's current row
    set rowbox {{layer x1 v1 x2 v2} {
        upvar 1 offset offset sign sign paint paint
        apply $paint $layer $x1 [expr {$offset + $sign * $v1}] $x2 [expr {$offset + $sign * $v2}]
    }}

    # Stack the rows, every other one mirrored so that neighbours share a rail
    set base 0.25
    set rails [list $base]
    for {set row 0} {$row < [llength $row_tracks]} {incr row} {
        set p_bottom [expr {$track_first + $track_pitch * ([lindex $row_tracks $row] - 1) + 0.5}]
        set height [expr {$p_bottom + 3.55}]
        if {$row % 2} {
            dict set rows $row [list [expr {$base + $height}] -1 $p_bottom $height]
        } else {
            dict set rows $row [list $base 1 $p_bottom $height]
        }
        set base [expr {$base + $height}]
        lappend rails $base
    }
    set top [lindex $rails end]
    foreach {net row track} $tracks {
        dict set track_of $net,$row [expr {$track_first + $track_pitch * $track}]
    }

    # Draw the devices, their gate contacts and their pin stubs
    set defs {}
    set pins {}
    foreach {name row left gate_x net_left gate net_right w} $devices {
        lassign [dict get $rows $row] offset sign p_bottom height
        if {[string match MN* $name]} {
            set type nfet
            set inner $n_top
            set outer [expr {$n_top - $w}]
            set rail 0.0
            set toward 1
            set margin {0.0 0.13}
        } else {
            set type pfet
            set inner $p_bottom
            set outer [expr {$p_bottom + $w}]
            set rail $height
            set toward -1
            # the pfet cell carries its own n-well, wider at the poly ends
            set margin {0.18 0.31}
        }

        # Place the kit device, generating each size once
        set low [expr {min($offset + $sign * $inner, $offset + $sign * $outer)}]
        set x0 [format %.3fum [expr {$left - 0.145 - [lindex $margin 0]}]]
        set y0 [format %.3fum [expr {$low - [lindex $margin 1]}]]
        box $x0 $y0 $x0 $y0
        set key ${type}_$w
        if {[dict exists $defs $key]} {
            getcell [dict get $defs $key]
            identify $name
        } else {
            magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
                w $w l 0.15 nf 1 guard 0 topc 0 botc 0
            dict set defs $key [instance list celldef $name]
        }

        # Run rail pins outward and signal pins inward to their tracks
        foreach x [list $left [expr {$left + $pitch}]] net [list $net_left $net_right] {
            if {$net in {vdd vss}} {
                apply $rowbox metal1 [expr {$x - 0.115}] [expr {$outer + 0.1 * $toward}] \
                    [expr {$x + 0.115}] $rail
                continue
            }
            set v [dict get $track_of $net,$row]
            apply $rowbox metal1 [expr {$x - 0.115}] [expr {$inner - 0.1 * $toward}] [expr {$x + 0.115}] $v
            apply $rowbox metal1 [expr {$x - 0.13}] [expr {$v - 0.16}] [expr {$x + 0.13}] [expr {$v + 0.16}]
            apply $rowbox via1 [expr {$x - 0.13}] [expr {$v - 0.13}] [expr {$x + 0.13}] [expr {$v + 0.13}]
            dict lappend pins $net,$row $x
        }

        # Contact the gate in a column of its own, which holds no other net, so that no
        # stub ever crosses another and a track may lie anywhere between the gate contacts
        set gx [expr {$left + 0.22}]
        set gv [expr {$inner + 0.40 * $toward}]
        apply $rowbox poly [expr {$gx - 0.075}] $inner [expr {$gx + 0.075}] $gv
        apply $rowbox poly [expr {min($gx, $gate_x) - 0.075}] [expr {$gv - 0.075}] \
            [expr {max($gx, $gate_x) + 0.075}] [expr {$gv + 0.075}]
        apply $rowbox poly [expr {$gate_x - 0.165}] [expr {$gv - 0.165}] [expr {$gate_x + 0.165}] [expr {$gv + 0.165}]
        apply $rowbox pc [expr {$gate_x - 0.085}] [expr {$gv - 0.085}] [expr {$gate_x + 0.085}] [expr {$gv + 0.085}]
        apply $rowbox locali [expr {$gate_x - 0.165}] [expr {$gv - 0.085}] [expr {$gate_x + 0.165}] [expr {$gv + 0.085}]
        apply $rowbox mcon [expr {$gate_x - 0.085}] [expr {$gv - 0.085}] [expr {$gate_x + 0.085}] [expr {$gv + 0.085}]
        set v [dict get $track_of $gate,$row]
        apply $rowbox metal1 [expr {$gate_x - 0.115}] [expr {$gv - 0.145 * $toward}] [expr {$gate_x + 0.115}] $v
        apply $rowbox metal1 [expr {$gate_x - 0.13}] [expr {$v - 0.16}] [expr {$gate_x + 0.13}] [expr {$v + 0.16}]
        apply $rowbox via1 [expr {$gate_x - 0.13}] [expr {$v - 0.13}] [expr {$gate_x + 0.13}] [expr {$v + 0.13}]
        dict lappend pins $gate,$row $gate_x
    }

    # Run each track in metal2 from its first pin or riser to its last
    set riser_of {}
    foreach {net x edge} $risers {
        dict set riser_of $net $x
    }
    foreach {net row track} $tracks {
        lassign [dict get $rows $row] offset sign
        set xs [dict get $pins $net,$row]
        if {[dict exists $riser_of $net]} {
            lappend xs [dict get $riser_of $net]
        }
        set v [dict get $track_of $net,$row]
        apply $rowbox metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.23}] [expr {$v - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.23}] [expr {$v + 0.13}]
    }

    # Join a net's tracks in different rows with a metal3 riser, which also reaches its port
    foreach {net x edge} $risers {
        set ys {}
        foreach row [dict keys $rows] {
            if {![dict exists $track_of $net,$row]} continue
            lassign [dict get $rows $row] offset sign
            set y [expr {$offset + $sign * [dict get $track_of $net,$row]}]
            apply $paint metal2 [expr {$x - 0.225}] [expr {$y - 0.18}] [expr {$x + 0.225}] [expr {$y + 0.18}]
            apply $paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend ys [expr {$y - 0.205}] [expr {$y + 0.205}]
        }
        if {$edge ne "-"} {
            set pad [expr {$edge eq "top" ? $top + 0.24 : 0.21}]
            lappend ys [expr {$pad - 0.21}] [expr {$pad + 0.21}]
        }
        apply $paint metal3 [expr {$x - 0.21}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + 0.21}] [tcl::mathfunc::max {*}$ys]
        if {$edge ne "-"} {
            apply $paint via2 [expr {$x - 0.14}] [expr {$pad - 0.14}] [expr {$x + 0.14}] [expr {$pad + 0.14}]
            apply $paint metal2 [expr {$x - 0.21}] [expr {$pad - 0.21}] [expr {$x + 0.21}] [expr {$pad + 0.21}]
            label $net FreeSans 0.3 0 0 0 c metal2
            port make
        }
    }

    # Tap the substrate and the n-wells along every rail
    for {set i 0} {$i < [llength $rails]} {incr i} {
        set y [lindex $rails $i]
        lassign [expr {$i % 2 ? {nsd nsc} : {psd psc}}] diffusion contact
        apply $paint $diffusion 0.4 [expr {$y - 0.25}] [expr {$width - 0.4}] [expr {$y + 0.25}]
        apply $paint $contact 0.5 [expr {$y - 0.085}] [expr {$width - 0.5}] [expr {$y + 0.085}]
        apply $paint locali 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] [expr {$y + 0.085}]
        apply $paint mcon 0.5 [expr {$y - 0.085}] [expr {$width - 0.5}] [expr {$y + 0.085}]
        apply $paint metal1 0.2 [expr {$y - 0.24}] [expr {$width - 0.2}] [expr {$y + 0.24}]
    }
    dict for {row geometry} $rows {
        lassign $geometry offset sign p_bottom height
        apply $rowbox nwell 0.2 [expr {$p_bottom - 0.31}] [expr {$width - 0.2}] [expr {$height + 0.45}]
    }

    # Join the rails of each supply with metal2 straps at both ends
    foreach {first x1} [list 0 0.3 1 1.2 0 [expr {$width - 0.9}] 1 [expr {$width - 1.8}]] {
        set x2 [expr {$x1 + 0.6}]
        set ys {}
        for {set i $first} {$i < [llength $rails]} {incr i 2} {
            set y [lindex $rails $i]
            apply $paint via1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
            lappend ys $y
        }
        apply $paint metal2 $x1 [expr {[lindex $ys 0] - 0.2}] $x2 [expr {[lindex $ys end] + 0.2}]
    }
    foreach {net y} [list vss [lindex $rails 0] vdd $top] {
        apply $paint metal1 0.2 [expr {$y - 0.24}] [expr {$width - 0.2}] [expr {$y + 0.24}]
        label $net FreeSans 0.3 0 0 0 c metal1
        port make
    }
}
