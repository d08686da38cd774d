* column, extracted by Magic: the capacitors on the read lines of both bits
.subckt column col_en[0] col_en[1] col_en[2] col_en[3] pre_n rd wr sae din[0] din[1] dout[0] dout[1] bl[0] bl[1] bl[2] bl[3] bl[4] bl[5] bl[6] bl[7] blb[0] blb[1] blb[2] blb[3] blb[4] blb[5] blb[6] blb[7] vdd vss
Cw0 bl[0] blb[0] 3.4433e-16
Cw1 bl[0] dbl0 1.3438e-15
Cw2 bl[0] dblb0 4.05e-18
Cw3 bl[0] dis0 8.2169e-16
Cw4 bl[0] pchn0 2.2204e-16
Cw5 bl[0] saen 1.15e-18
Cw6 bl[0] sel0 2.614e-17
Cw7 bl[0] seln0 1.962e-17
Cw8 bl[0] vdd 3.4417e-16
Cw9 bl[0] vss 1.16854e-15
Cw11 bl[1] blb[0] 1.04e-18
Cw14 bl[1] dbl0 1.38662e-15
Cw15 bl[1] dblb0 1.2234e-16
Cw32 bl[2] blb[0] 1.11e-18
Cw36 bl[2] dbl0 1.38282e-15
Cw37 bl[2] dblb0 6.381e-17
Cw57 bl[3] bl[4] 3.50347e-15
Cw62 bl[3] blb[4] 2.6004e-16
Cw64 bl[3] dbl0 1.3779e-15
Cw65 bl[3] dbl1 1.444e-17
Cw66 bl[3] dblb1 3.0888e-16
Cw86 bl[4] bl[5] 1.881e-17
Cw87 bl[4] bl[6] 1.07e-17
Cw88 bl[4] blb[2] 5.198e-17
Cw89 bl[4] blb[3] 1.4862e-16
Cw90 bl[4] blb[4] 2.7588e-16
Cw91 bl[4] blb[5] 2.7631e-16
Cw92 bl[4] dbl1 1.39432e-15
Cw93 bl[4] dblb1 1.4922e-16
Cw94 bl[4] dis0 8.432e-16
Cw95 bl[4] dis1 8.142e-17
Cw96 bl[4] dis2 2.8881e-16
Cw97 bl[4] dis3 6.2581e-16
Cw98 bl[4] fa1 3.38e-18
Cw99 bl[4] fb1 1.04e-18
Cw100 bl[4] oa1 3.092e-17
Cw101 bl[4] ob1 4.69e-18
Cw102 bl[4] pchn0 2.2082e-16
Cw103 bl[4] pchn1 6.048e-17
Cw104 bl[4] pchn2 4.959e-17
Cw105 bl[4] pchn3 1.309e-17
Cw106 bl[4] sel0 3.998e-17
Cw107 bl[4] sel1 4.768e-17
Cw108 bl[4] sel2 2.673e-17
Cw109 bl[4] sel3 1.0409e-15
Cw110 bl[4] seln0 3.778e-17
Cw111 bl[4] seln1 4.645e-17
Cw112 bl[4] seln2 1.321e-16
Cw113 bl[4] seln3 5.255e-17
Cw114 bl[4] vdd 1.8235e-16
Cw115 bl[4] vss 4.3837e-16
Cw118 bl[5] blb[4] 4.8745e-16
Cw122 bl[5] dbl1 1.37971e-15
Cw123 bl[5] dblb1 5.132e-16
Cw140 bl[6] blb[4] 6.511e-17
Cw144 bl[6] dbl1 1.81075e-15
Cw145 bl[6] dblb1 8.542e-17
Cw162 bl[7] dbl1 1.35058e-15
Cw163 bl[7] dblb1 8.22e-18
Cw170 blb[0] blb[1] 3.527e-15
Cw171 blb[0] dbl0 4.6755e-16
Cw172 blb[0] dblb0 1.47892e-15
Cw173 blb[0] dis0 8.6096e-16
Cw174 blb[0] dis1 1.292e-17
Cw175 blb[0] oa0 1.47e-18
Cw176 blb[0] ob0 2.27e-18
Cw177 blb[0] pchn0 3.6474e-16
Cw178 blb[0] pchn1 2.549e-17
Cw179 blb[0] pchn2 1.23e-18
Cw180 blb[0] saen 1.81e-18
Cw181 blb[0] sel0 5.461e-17
Cw182 blb[0] sel1 9.56e-18
Cw183 blb[0] seln0 8.921e-17
Cw184 blb[0] vdd 1.4192e-16
Cw185 blb[0] vss 4.4613e-16
Cw186 blb[1] dbl0 2.7106e-16
Cw187 blb[1] dblb0 1.44638e-15
Cw204 blb[2] dbl0 3.495e-17
Cw205 blb[2] dbl1 2.229e-17
Cw206 blb[2] dblb0 1.36587e-15
Cw225 blb[3] blb[4] 2.39e-18
Cw227 blb[3] dbl0 3.006e-17
Cw228 blb[3] dbl1 2.494e-17
Cw229 blb[3] dblb0 1.36535e-15
Cw230 blb[3] dblb1 2.45e-18
Cw253 blb[4] blb[5] 3.77075e-15
Cw254 blb[4] blb[6] 1.578e-17
Cw255 blb[4] dbl1 5.235e-17
Cw256 blb[4] dblb1 1.77527e-15
Cw257 blb[4] dis0 7.9672e-16
Cw258 blb[4] dis1 6.834e-17
Cw259 blb[4] dis2 6.753e-17
Cw260 blb[4] dis3 3.38e-17
Cw261 blb[4] pchn0 2.5168e-16
Cw262 blb[4] pchn1 4.0339e-16
Cw263 blb[4] pchn2 1.2209e-16
Cw264 blb[4] pchn3 1.64983e-15
Cw265 blb[4] sel0 6.7e-18
Cw266 blb[4] sel1 2.799e-17
Cw267 blb[4] sel2 1.701e-17
Cw268 blb[4] sel3 6.0944e-16
Cw269 blb[4] seln0 1.532e-17
Cw270 blb[4] seln1 1.186e-17
Cw271 blb[4] seln2 1.423e-17
Cw272 blb[4] seln3 1.14e-17
Cw273 blb[4] vdd 1.3427e-16
Cw274 blb[4] vss 4.0323e-16
Cw277 blb[5] dbl1 8.764e-17
Cw278 blb[5] dblb1 1.44803e-15
Cw297 blb[6] dbl1 1.582e-17
Cw298 blb[6] dblb1 1.43949e-15
Cw309 blb[7] dbl1 2.1055e-16
Cw310 blb[7] dblb1 1.38315e-15
Cw387 dbl0 dbl1 3.9408e-16
Cw388 dbl0 dblb0 9.8969e-16
Cw389 dbl0 dblb1 2.892e-17
Cw390 dbl0 dis0 1.534e-17
Cw391 dbl0 dis1 4.69e-18
Cw392 dbl0 dis2 4.93e-18
Cw393 dbl0 dis3 5.6e-18
Cw394 dbl0 dout[0] 5.758e-17
Cw395 dbl0 dout[1] 4.543e-17
Cw396 dbl0 down0 3.7049e-16
Cw397 dbl0 down1 4.0216e-16
Cw398 dbl0 downb0 1.1648e-16
Cw399 dbl0 downb1 1.998e-17
Cw400 dbl0 fa0 5.7026e-16
Cw401 dbl0 fa1 1.589e-17
Cw402 dbl0 fb0 1.02323e-15
Cw403 dbl0 fb1 2.9e-18
Cw404 dbl0 latch0 4.02e-18
Cw405 dbl0 oa0 2.1891e-16
Cw406 dbl0 ob0 1.35921e-15
Cw407 dbl0 pchn0 1.675e-17
Cw408 dbl0 pulse 2.9589e-16
Cw409 dbl0 sab 2.3425e-16
Cw410 dbl0 sae 3.4187e-16
Cw411 dbl0 saen 4.293e-16
Cw412 dbl0 sel0 1.58319e-15
Cw413 dbl0 sel1 4.2345e-16
Cw414 dbl0 sel2 6.368e-16
Cw415 dbl0 sel3 3.2367e-16
Cw416 dbl0 seln0 2.3936e-15
Cw417 dbl0 seln1 4.7209e-16
Cw418 dbl0 seln2 5.34811e-15
Cw419 dbl0 seln3 3.7174e-16
Cw420 dbl0 tail0 3.4296e-16
Cw421 dbl0 upbn0 2.2512e-16
Cw422 dbl0 upn0 1.14854e-15
Cw423 dbl0 upn1 2.955e-17
Cw424 dbl0 vdd 5.1957e-16
Cw425 dbl0 vss 1.41859e-15
Cw426 dbl1 dblb0 1.0383e-16
Cw427 dbl1 dblb1 7.13194e-15
Cw428 dbl1 dis0 4.4e-17
Cw429 dbl1 dis1 5.152e-17
Cw430 dbl1 dis2 5.332e-17
Cw431 dbl1 dis3 2.76e-17
Cw432 dbl1 dout[0] 8.35e-17
Cw433 dbl1 dout[1] 9.153e-17
Cw434 dbl1 doutn0 8.005e-17
Cw435 dbl1 doutn1 7.153e-17
Cw436 dbl1 down1 6.6699e-16
Cw437 dbl1 downb1 1.2543e-16
Cw438 dbl1 fa1 5.718e-16
Cw439 dbl1 fb1 1.10135e-15
Cw440 dbl1 oa0 1.18788e-15
Cw441 dbl1 oa1 1.0904e-16
Cw442 dbl1 ob0 6.713e-17
Cw443 dbl1 ob1 3.18855e-15
Cw444 dbl1 pchn0 4.29e-17
Cw445 dbl1 pchn1 5.145e-17
Cw446 dbl1 pchn2 4.51e-17
Cw447 dbl1 pchn3 2.93e-17
Cw448 dbl1 pulse 3.3925e-16
Cw449 dbl1 sab 2.389e-17
Cw450 dbl1 saen 9.11e-18
Cw451 dbl1 sel0 1.8971e-16
Cw452 dbl1 sel1 9.2988e-16
Cw453 dbl1 sel2 6.955e-16
Cw454 dbl1 sel3 1.58746e-15
Cw455 dbl1 seln0 7.0771e-16
Cw456 dbl1 seln1 9.7763e-16
Cw457 dbl1 seln2 3.2404e-16
Cw458 dbl1 seln3 6.811e-16
Cw459 dbl1 tail1 2.3547e-16
Cw460 dbl1 upbn0 2.9457e-16
Cw461 dbl1 upbn1 1.1426e-16
Cw462 dbl1 upn0 8.84e-18
Cw463 dbl1 upn1 1.00312e-15
Cw464 dbl1 vdd 4.5986e-16
Cw465 dbl1 vss 1.46145e-15
Cw466 dblb0 dblb1 2.3047e-16
Cw467 dblb0 dis0 2.062e-17
Cw468 dblb0 dis1 4.66e-18
Cw469 dblb0 dis2 5.01e-18
Cw470 dblb0 dis3 5.47e-18
Cw471 dblb0 dout[0] 6.278e-17
Cw472 dblb0 dout[1] 4.629e-17
Cw473 dblb0 down0 4.114e-17
Cw474 dblb0 down1 9.107e-16
Cw475 dblb0 downb0 3.7913e-16
Cw476 dblb0 downb1 5.9901e-16
Cw477 dblb0 fa0 1.4036e-16
Cw478 dblb0 fa1 5.0973e-16
Cw479 dblb0 fb0 9.4323e-16
Cw480 dblb0 fb1 2.213e-17
Cw481 dblb0 latch0 2.8997e-16
Cw482 dblb0 latch1 2.212e-17
Cw483 dblb0 oa0 5.892e-17
Cw484 dblb0 oa1 3.481e-17
Cw485 dblb0 ob0 7.671e-17
Cw486 dblb0 ob1 9.88e-18
Cw487 dblb0 pchn0 5.0229e-16
Cw488 dblb0 pulse 7.6455e-16
Cw489 dblb0 sab 2.2402e-16
Cw490 dblb0 saen 6.9725e-16
Cw491 dblb0 sel0 1.96562e-15
Cw492 dblb0 sel1 1.15415e-15
Cw493 dblb0 sel2 6.4451e-16
Cw494 dblb0 sel3 3.3188e-16
Cw495 dblb0 seln0 1.81687e-15
Cw496 dblb0 seln1 4.8861e-16
Cw497 dblb0 seln2 3.8233e-16
Cw498 dblb0 seln3 3.618e-16
Cw499 dblb0 tail0 3.3062e-16
Cw500 dblb0 tail1 2.254e-17
Cw501 dblb0 upbn0 9.8604e-16
Cw502 dblb0 upn0 4.9e-16
Cw503 dblb0 upn1 1.2336e-16
Cw504 dblb0 vdd 4.5982e-16
Cw505 dblb0 vss 1.33391e-15
Cw506 dblb0 wr 1.1e-18
Cw507 dblb1 dis0 2.556e-17
Cw508 dblb1 dis1 7.605e-17
Cw509 dblb1 dis2 7.349e-17
Cw510 dblb1 dis3 9.051e-17
Cw511 dblb1 dout[0] 1.1773e-16
Cw512 dblb1 dout[1] 8.159e-17
Cw513 dblb1 doutn0 5.243e-17
Cw514 dblb1 doutn1 5.546e-17
Cw515 dblb1 down1 6.117e-17
Cw516 dblb1 downb1 4.737e-16
Cw517 dblb1 fa1 1.1642e-16
Cw518 dblb1 fb0 4.94e-18
Cw519 dblb1 fb1 1.04124e-15
Cw520 dblb1 glatch1_x 2.51e-18
Cw521 dblb1 glatchb1_x 2.51e-18
Cw522 dblb1 oa0 9.9675e-16
Cw523 dblb1 oa1 9.203e-17
Cw524 dblb1 ob0 4.3763e-16
Cw525 dblb1 ob1 6.577e-17
Cw526 dblb1 pchn0 2.85e-17
Cw527 dblb1 pchn1 3.514e-17
Cw528 dblb1 pchn2 6.633e-17
Cw529 dblb1 pchn3 2.1063e-15
Cw530 dblb1 pulse 3.1974e-16
Cw531 dblb1 sab 2.5e-18
Cw532 dblb1 sel0 1.7541e-16
Cw533 dblb1 sel1 4.5591e-16
Cw534 dblb1 sel2 7.0055e-16
Cw535 dblb1 sel3 5.2476e-16
Cw536 dblb1 seln0 6.6402e-16
Cw537 dblb1 seln1 4.6634e-16
Cw538 dblb1 seln2 3.1549e-16
Cw539 dblb1 seln3 4.8085e-16
Cw540 dblb1 tail1 2.204e-16
Cw541 dblb1 upbn0 8.2e-18
Cw542 dblb1 upbn1 1.10219e-15
Cw543 dblb1 upn1 3.4074e-16
Cw544 dblb1 vdd 5.1766e-16
Cw545 dblb1 vss 1.71461e-15
Cw546 dblb1 wr 1.31e-18
.ends column
