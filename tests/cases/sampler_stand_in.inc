* ============================================================================
* sampler_stand_in.inc  input staircase and 1 ns check network
* ============================================================================

* ----------------------------------------------------------------------------
* Input staircase as in the bench
* ----------------------------------------------------------------------------
vsignal source 0 pwl(
+ 0 0  20n 0  20.1n 0.01  40n 0.01  40.1n 0.05  60n 0.05
+ 60.1n 0.06  80n 0.06  80.1n 0.1  100n 0.1  100.1n 0.11  120n 0.11
+ 120.1n 0.15  140n 0.15  140.1n 0.16  160n 0.16  160.1n 0.2  180n 0.2
+ 180.1n 0.21  200n 0.21  200.1n 0.25  220n 0.25  220.1n 0.26  240n 0.26
+ 240.1n 0.3  260n 0.3  260.1n 0.31  280n 0.31  280.1n 0.35  300n 0.35
+ 300.1n 0.36  320n 0.36  320.1n 0.4  340n 0.4  340.1n 0.41  360n 0.41
+ 360.1n 0.45  380n 0.45  380.1n 0.46  400n 0.46  400.1n 0.5  420n 0.5
+ 420.1n 0.51  440n 0.51  440.1n 0.55  460n 0.55  460.1n 0.56  480n 0.56
+ 480.1n 0.6  500n 0.6  500.1n 0.61  520n 0.61  520.1n 0.65  540n 0.65
+ 540.1n 0.66  560n 0.66  560.1n 0.7  580n 0.7  580.1n 0.71  600n 0.71
+ 600.1n 0.75  620n 0.75  620.1n 0.76  640n 0.76  640.1n 0.8  660n 0.8
+ 660.1n 0.81  680n 0.81  680.1n 0.85  700n 0.85  700.1n 0.86  720n 0.86
+ 720.1n 0.9  740n 0.9  740.1n 0.91  760n 0.91  760.1n 0.95  780n 0.95
+ 780.1n 0.96  800n 0.96  800.1n 1  820n 1  820.1n 1.01  840n 1.01
+ 840.1n 1.05  860n 1.05  860.1n 1.06  880n 1.06  880.1n 1.1  900n 1.1
+ 900.1n 1.11  920n 1.11  920.1n 1.15  940n 1.15  940.1n 1.16  960n 1.16
+ 960.1n 1.19  980n 1.19  980.1n 1.2 )

* ----------------------------------------------------------------------------
* Known-answer network, 2 kOhm into 0.5 pF
* ----------------------------------------------------------------------------
rcheck source check 2k
ccheck check 0 0.5p
