Middle slicer offset trim by bisection, with mismatch

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_cmos}
xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* top CTLE code and the trim short asserted, each behind the logic's output cell and route
vhigh ctl_high 0 {vdd_cmos}
vlow ctl_low 0 0
vtrim trim_src 0 pwl(0 {vdd_cmos})
rcode0 ctl_high ctle_code0 1k
rcode1 ctl_high ctle_code1 1k
rtrim trim_src trim_short 1k
xcode0 ctle_code0 code0_hv code0_hvb vcc vdd 0 lvl_up
xcode1 ctle_code1 code1_hv code1_hvb vcc vdd 0 lvl_up
xtrim trim_short trim_hv trim_hvb vcc vdd 0 lvl_up

* TRANSMITTER
* Idle while trimming, 50 ohm per side behind the pads and the board capacitors. The
* offset reading steps it through the trimmed threshold.
vtxp txsp 0 pwl(0 0)
vtxn txsn 0 pwl(0 0)
rtxp txsp txp 50
rtxn txsn txn 50
ctxpadp txp 0 150f
ctxpadn txn 0 150f
cbrdp txp rxp 100n
cbrdn txn rxn 100n
crxpadp rxp 0 150f
crxpadn rxn 0 150f

* FRONT END
xterm rxp rxn ctap trim_hv trim_hvb vcc 0 rx_term
xctle rxp rxn eqp eqn code1_hv code0_hv vtail vcc 0 ctle

* MIDDLE SLICER LINES
vu0 us0 0 pwl(0 {vdd_cmos})
vu1 us1 0 pwl(0 {vdd_cmos})
vu2 us2 0 pwl(0 {vdd_cmos})
vu3 us3 0 pwl(0 {vdd_cmos})
vu4 us4 0 pwl(0 {vdd_cmos})
vu5 us5 0 pwl(0 {vdd_cmos})
vu6 us6 0 pwl(0 {vdd_cmos})
vu7 us7 0 pwl(0 {vdd_cmos})
vu8 us8 0 pwl(0 0)
vu9 us9 0 pwl(0 0)
vu10 us10 0 pwl(0 0)
vu11 us11 0 pwl(0 0)
vu12 us12 0 pwl(0 0)
vu13 us13 0 pwl(0 0)
vu14 us14 0 pwl(0 0)
vb0 bs0 0 pwl(0 0)
vb1 bs1 0 pwl(0 0)
vb2 bs2 0 pwl(0 0)
vb3 bs3 0 pwl(0 0)
rlu0 us0 u0 1k
rlu1 us1 u1 1k
rlu2 us2 u2 1k
rlu3 us3 u3 1k
rlu4 us4 u4 1k
rlu5 us5 u5 1k
rlu6 us6 u6 1k
rlu7 us7 u7 1k
rlu8 us8 u8 1k
rlu9 us9 u9 1k
rlu10 us10 u10 1k
rlu11 us11 u11 1k
rlu12 us12 u12 1k
rlu13 us13 u13 1k
rlu14 us14 u14 1k
rlb0 bs0 b0 1k
rlb1 bs1 b1 1k
rlb2 bs2 b2 1k
rlb3 bs3 b3 1k

* MIDDLE SLICER
xdac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 refp refn idac1 vcc vdd 0 thr_dac
xadd eqp eqn refp refn dp dn vtail vcc 0 thr_adder
xff dp dn ckdp ckdn qp qn vtail vcc 0 slicer_ff
xl1 qp qn c8fp c8fn ap an bp bn vtail vcc 0 demux2 nt=12
* The demultiplexer's clock is held at the levels of the divider's followers, with the
* first latch of path A transparent and that of path B holding, as in half of every
* 8 GHz period. A running divider put latches on both sides of the slicer's output into
* the operating point, which then failed at some codes.
vc8p c8sp 0 {vdd - 0.95}
vc8n c8sn 0 {vdd - 1.24}
rc8p c8sp c8fp 50
rc8n c8sn c8fn 50

* CLOCK
* 16 GHz, 600 mVppd into a matched load, 50 ohm per side with 12 ps edges. It rests at zero
* for the operating point, then holds ckp high (master holding, slave transparent) and
* runs a burst of eight cycles at the end of every 32 ns slot. The slots are long because
* the DAC's reference filter settles over about 30 ns after a code change, and the held
* clock lets the time steps grow while it does.
vckp cksp 0 pwl(
+ 0p 0 5p 0 17p 0.3 31394p 0.3 31406p -0.3 31425.25p -0.3 31437.25p 0.3 31456.5p 0.3
+ 31468.5p -0.3 31487.75p -0.3 31499.75p 0.3 31519p 0.3 31531p -0.3 31550.25p -0.3 31562.25p 0.3 31581.5p 0.3
+ 31593.5p -0.3 31612.75p -0.3 31624.75p 0.3 31644p 0.3 31656p -0.3 31675.25p -0.3 31687.25p 0.3 31706.5p 0.3
+ 31718.5p -0.3 31737.75p -0.3 31749.75p 0.3 31769p 0.3 31781p -0.3 31800.25p -0.3 31812.25p 0.3 31831.5p 0.3
+ 31843.5p -0.3 31862.75p -0.3 31874.75p 0.3 63394p 0.3 63406p -0.3 63425.25p -0.3 63437.25p 0.3 63456.5p 0.3
+ 63468.5p -0.3 63487.75p -0.3 63499.75p 0.3 63519p 0.3 63531p -0.3 63550.25p -0.3 63562.25p 0.3 63581.5p 0.3
+ 63593.5p -0.3 63612.75p -0.3 63624.75p 0.3 63644p 0.3 63656p -0.3 63675.25p -0.3 63687.25p 0.3 63706.5p 0.3
+ 63718.5p -0.3 63737.75p -0.3 63749.75p 0.3 63769p 0.3 63781p -0.3 63800.25p -0.3 63812.25p 0.3 63831.5p 0.3
+ 63843.5p -0.3 63862.75p -0.3 63874.75p 0.3 95394p 0.3 95406p -0.3 95425.25p -0.3 95437.25p 0.3 95456.5p 0.3
+ 95468.5p -0.3 95487.75p -0.3 95499.75p 0.3 95519p 0.3 95531p -0.3 95550.25p -0.3 95562.25p 0.3 95581.5p 0.3
+ 95593.5p -0.3 95612.75p -0.3 95624.75p 0.3 95644p 0.3 95656p -0.3 95675.25p -0.3 95687.25p 0.3 95706.5p 0.3
+ 95718.5p -0.3 95737.75p -0.3 95749.75p 0.3 95769p 0.3 95781p -0.3 95800.25p -0.3 95812.25p 0.3 95831.5p 0.3
+ 95843.5p -0.3 95862.75p -0.3 95874.75p 0.3 127394p 0.3 127406p -0.3 127425.25p -0.3 127437.25p 0.3 127456.5p 0.3
+ 127468.5p -0.3 127487.75p -0.3 127499.75p 0.3 127519p 0.3 127531p -0.3 127550.25p -0.3 127562.25p 0.3 127581.5p 0.3
+ 127593.5p -0.3 127612.75p -0.3 127624.75p 0.3 127644p 0.3 127656p -0.3 127675.25p -0.3 127687.25p 0.3 127706.5p 0.3
+ 127718.5p -0.3 127737.75p -0.3 127749.75p 0.3 127769p 0.3 127781p -0.3 127800.25p -0.3 127812.25p 0.3 127831.5p 0.3
+ 127843.5p -0.3 127862.75p -0.3 127874.75p 0.3 159394p 0.3 159406p -0.3 159425.25p -0.3 159437.25p 0.3 159456.5p 0.3
+ 159468.5p -0.3 159487.75p -0.3 159499.75p 0.3 159519p 0.3 159531p -0.3 159550.25p -0.3 159562.25p 0.3 159581.5p 0.3
+ 159593.5p -0.3 159612.75p -0.3 159624.75p 0.3 159644p 0.3 159656p -0.3 159675.25p -0.3 159687.25p 0.3 159706.5p 0.3
+ 159718.5p -0.3 159737.75p -0.3 159749.75p 0.3 159769p 0.3 159781p -0.3 159800.25p -0.3 159812.25p 0.3 159831.5p 0.3
+ 159843.5p -0.3 159862.75p -0.3 159874.75p 0.3 191394p 0.3 191406p -0.3 191425.25p -0.3 191437.25p 0.3 191456.5p 0.3
+ 191468.5p -0.3 191487.75p -0.3 191499.75p 0.3 191519p 0.3 191531p -0.3 191550.25p -0.3 191562.25p 0.3 191581.5p 0.3
+ 191593.5p -0.3 191612.75p -0.3 191624.75p 0.3 191644p 0.3 191656p -0.3 191675.25p -0.3 191687.25p 0.3 191706.5p 0.3
+ 191718.5p -0.3 191737.75p -0.3 191749.75p 0.3 191769p 0.3 191781p -0.3 191800.25p -0.3 191812.25p 0.3 191831.5p 0.3
+ 191843.5p -0.3 191862.75p -0.3 191874.75p 0.3 223394p 0.3 223406p -0.3 223425.25p -0.3 223437.25p 0.3 223456.5p 0.3
+ 223468.5p -0.3 223487.75p -0.3 223499.75p 0.3 223519p 0.3 223531p -0.3 223550.25p -0.3 223562.25p 0.3 223581.5p 0.3
+ 223593.5p -0.3 223612.75p -0.3 223624.75p 0.3 223644p 0.3 223656p -0.3 223675.25p -0.3 223687.25p 0.3 223706.5p 0.3
+ 223718.5p -0.3 223737.75p -0.3 223749.75p 0.3 223769p 0.3 223781p -0.3 223800.25p -0.3 223812.25p 0.3 223831.5p 0.3
+ 223843.5p -0.3 223862.75p -0.3 223874.75p 0.3 255394p 0.3 255406p -0.3 255425.25p -0.3 255437.25p 0.3 255456.5p 0.3
+ 255468.5p -0.3 255487.75p -0.3 255499.75p 0.3 255519p 0.3 255531p -0.3 255550.25p -0.3 255562.25p 0.3 255581.5p 0.3
+ 255593.5p -0.3 255612.75p -0.3 255624.75p 0.3 255644p 0.3 255656p -0.3 255675.25p -0.3 255687.25p 0.3 255706.5p 0.3
+ 255718.5p -0.3 255737.75p -0.3 255749.75p 0.3 255769p 0.3 255781p -0.3 255800.25p -0.3 255812.25p 0.3 255831.5p 0.3
+ 255843.5p -0.3 255862.75p -0.3 255874.75p 0.3 287394p 0.3 287406p -0.3 287425.25p -0.3 287437.25p 0.3 287456.5p 0.3
+ 287468.5p -0.3 287487.75p -0.3 287499.75p 0.3 287519p 0.3 287531p -0.3 287550.25p -0.3 287562.25p 0.3 287581.5p 0.3
+ 287593.5p -0.3 287612.75p -0.3 287624.75p 0.3 287644p 0.3 287656p -0.3 287675.25p -0.3 287687.25p 0.3 287706.5p 0.3
+ 287718.5p -0.3 287737.75p -0.3 287749.75p 0.3 287769p 0.3 287781p -0.3 287800.25p -0.3 287812.25p 0.3 287831.5p 0.3
+ 287843.5p -0.3 287862.75p -0.3 287874.75p 0.3 319394p 0.3 319406p -0.3 319425.25p -0.3 319437.25p 0.3 319456.5p 0.3
+ 319468.5p -0.3 319487.75p -0.3 319499.75p 0.3 319519p 0.3 319531p -0.3 319550.25p -0.3 319562.25p 0.3 319581.5p 0.3
+ 319593.5p -0.3 319612.75p -0.3 319624.75p 0.3 319644p 0.3 319656p -0.3 319675.25p -0.3 319687.25p 0.3 319706.5p 0.3
+ 319718.5p -0.3 319737.75p -0.3 319749.75p 0.3 319769p 0.3 319781p -0.3 319800.25p -0.3 319812.25p 0.3 319831.5p 0.3
+ 319843.5p -0.3 319862.75p -0.3 319874.75p 0.3 351394p 0.3 351406p -0.3 351425.25p -0.3 351437.25p 0.3 351456.5p 0.3
+ 351468.5p -0.3 351487.75p -0.3 351499.75p 0.3 351519p 0.3 351531p -0.3 351550.25p -0.3 351562.25p 0.3 351581.5p 0.3
+ 351593.5p -0.3 351612.75p -0.3 351624.75p 0.3 351644p 0.3 351656p -0.3 351675.25p -0.3 351687.25p 0.3 351706.5p 0.3
+ 351718.5p -0.3 351737.75p -0.3 351749.75p 0.3 351769p 0.3 351781p -0.3 351800.25p -0.3 351812.25p 0.3 351831.5p 0.3
+ 351843.5p -0.3 351862.75p -0.3 351874.75p 0.3 383394p 0.3 383406p -0.3 383425.25p -0.3 383437.25p 0.3 383456.5p 0.3
+ 383468.5p -0.3 383487.75p -0.3 383499.75p 0.3 383519p 0.3 383531p -0.3 383550.25p -0.3 383562.25p 0.3 383581.5p 0.3
+ 383593.5p -0.3 383612.75p -0.3 383624.75p 0.3 383644p 0.3 383656p -0.3 383675.25p -0.3 383687.25p 0.3 383706.5p 0.3
+ 383718.5p -0.3 383737.75p -0.3 383749.75p 0.3 383769p 0.3 383781p -0.3 383800.25p -0.3 383812.25p 0.3 383831.5p 0.3
+ 383843.5p -0.3 383862.75p -0.3 383874.75p 0.3 415394p 0.3 415406p -0.3 415425.25p -0.3 415437.25p 0.3 415456.5p 0.3
+ 415468.5p -0.3 415487.75p -0.3 415499.75p 0.3 415519p 0.3 415531p -0.3 415550.25p -0.3 415562.25p 0.3 415581.5p 0.3
+ 415593.5p -0.3 415612.75p -0.3 415624.75p 0.3 415644p 0.3 415656p -0.3 415675.25p -0.3 415687.25p 0.3 415706.5p 0.3
+ 415718.5p -0.3 415737.75p -0.3 415749.75p 0.3 415769p 0.3 415781p -0.3 415800.25p -0.3 415812.25p 0.3 415831.5p 0.3
+ 415843.5p -0.3 415862.75p -0.3 415874.75p 0.3 447394p 0.3 447406p -0.3 447425.25p -0.3 447437.25p 0.3 447456.5p 0.3
+ 447468.5p -0.3 447487.75p -0.3 447499.75p 0.3 447519p 0.3 447531p -0.3 447550.25p -0.3 447562.25p 0.3 447581.5p 0.3
+ 447593.5p -0.3 447612.75p -0.3 447624.75p 0.3 447644p 0.3 447656p -0.3 447675.25p -0.3 447687.25p 0.3 447706.5p 0.3
+ 447718.5p -0.3 447737.75p -0.3 447749.75p 0.3 447769p 0.3 447781p -0.3 447800.25p -0.3 447812.25p 0.3 447831.5p 0.3
+ 447843.5p -0.3 447862.75p -0.3 447874.75p 0.3 479394p 0.3 479406p -0.3 479425.25p -0.3 479437.25p 0.3 479456.5p 0.3
+ 479468.5p -0.3 479487.75p -0.3 479499.75p 0.3 479519p 0.3 479531p -0.3 479550.25p -0.3 479562.25p 0.3 479581.5p 0.3
+ 479593.5p -0.3 479612.75p -0.3 479624.75p 0.3 479644p 0.3 479656p -0.3 479675.25p -0.3 479687.25p 0.3 479706.5p 0.3
+ 479718.5p -0.3 479737.75p -0.3 479749.75p 0.3 479769p 0.3 479781p -0.3 479800.25p -0.3 479812.25p 0.3 479831.5p 0.3
+ 479843.5p -0.3 479862.75p -0.3 479874.75p 0.3 511394p 0.3 511406p -0.3 511425.25p -0.3 511437.25p 0.3 511456.5p 0.3
+ 511468.5p -0.3 511487.75p -0.3 511499.75p 0.3 511519p 0.3 511531p -0.3 511550.25p -0.3 511562.25p 0.3 511581.5p 0.3
+ 511593.5p -0.3 511612.75p -0.3 511624.75p 0.3 511644p 0.3 511656p -0.3 511675.25p -0.3 511687.25p 0.3 511706.5p 0.3
+ 511718.5p -0.3 511737.75p -0.3 511749.75p 0.3 511769p 0.3 511781p -0.3 511800.25p -0.3 511812.25p 0.3 511831.5p 0.3
+ 511843.5p -0.3 511862.75p -0.3 511874.75p 0.3 543394p 0.3 543406p -0.3 543425.25p -0.3 543437.25p 0.3 543456.5p 0.3
+ 543468.5p -0.3 543487.75p -0.3 543499.75p 0.3 543519p 0.3 543531p -0.3 543550.25p -0.3 543562.25p 0.3 543581.5p 0.3
+ 543593.5p -0.3 543612.75p -0.3 543624.75p 0.3 543644p 0.3 543656p -0.3 543675.25p -0.3 543687.25p 0.3 543706.5p 0.3
+ 543718.5p -0.3 543737.75p -0.3 543749.75p 0.3 543769p 0.3 543781p -0.3 543800.25p -0.3 543812.25p 0.3 543831.5p 0.3
+ 543843.5p -0.3 543862.75p -0.3 543874.75p 0.3 575394p 0.3 575406p -0.3 575425.25p -0.3 575437.25p 0.3 575456.5p 0.3
+ 575468.5p -0.3 575487.75p -0.3 575499.75p 0.3 575519p 0.3 575531p -0.3 575550.25p -0.3 575562.25p 0.3 575581.5p 0.3
+ 575593.5p -0.3 575612.75p -0.3 575624.75p 0.3 575644p 0.3 575656p -0.3 575675.25p -0.3 575687.25p 0.3 575706.5p 0.3
+ 575718.5p -0.3 575737.75p -0.3 575749.75p 0.3 575769p 0.3 575781p -0.3 575800.25p -0.3 575812.25p 0.3 575831.5p 0.3
+ 575843.5p -0.3 575862.75p -0.3 575874.75p 0.3
+ )
vckn cksn 0 pwl(
+ 0p 0 5p 0 17p -0.3 31394p -0.3 31406p 0.3 31425.25p 0.3 31437.25p -0.3 31456.5p -0.3
+ 31468.5p 0.3 31487.75p 0.3 31499.75p -0.3 31519p -0.3 31531p 0.3 31550.25p 0.3 31562.25p -0.3 31581.5p -0.3
+ 31593.5p 0.3 31612.75p 0.3 31624.75p -0.3 31644p -0.3 31656p 0.3 31675.25p 0.3 31687.25p -0.3 31706.5p -0.3
+ 31718.5p 0.3 31737.75p 0.3 31749.75p -0.3 31769p -0.3 31781p 0.3 31800.25p 0.3 31812.25p -0.3 31831.5p -0.3
+ 31843.5p 0.3 31862.75p 0.3 31874.75p -0.3 63394p -0.3 63406p 0.3 63425.25p 0.3 63437.25p -0.3 63456.5p -0.3
+ 63468.5p 0.3 63487.75p 0.3 63499.75p -0.3 63519p -0.3 63531p 0.3 63550.25p 0.3 63562.25p -0.3 63581.5p -0.3
+ 63593.5p 0.3 63612.75p 0.3 63624.75p -0.3 63644p -0.3 63656p 0.3 63675.25p 0.3 63687.25p -0.3 63706.5p -0.3
+ 63718.5p 0.3 63737.75p 0.3 63749.75p -0.3 63769p -0.3 63781p 0.3 63800.25p 0.3 63812.25p -0.3 63831.5p -0.3
+ 63843.5p 0.3 63862.75p 0.3 63874.75p -0.3 95394p -0.3 95406p 0.3 95425.25p 0.3 95437.25p -0.3 95456.5p -0.3
+ 95468.5p 0.3 95487.75p 0.3 95499.75p -0.3 95519p -0.3 95531p 0.3 95550.25p 0.3 95562.25p -0.3 95581.5p -0.3
+ 95593.5p 0.3 95612.75p 0.3 95624.75p -0.3 95644p -0.3 95656p 0.3 95675.25p 0.3 95687.25p -0.3 95706.5p -0.3
+ 95718.5p 0.3 95737.75p 0.3 95749.75p -0.3 95769p -0.3 95781p 0.3 95800.25p 0.3 95812.25p -0.3 95831.5p -0.3
+ 95843.5p 0.3 95862.75p 0.3 95874.75p -0.3 127394p -0.3 127406p 0.3 127425.25p 0.3 127437.25p -0.3 127456.5p -0.3
+ 127468.5p 0.3 127487.75p 0.3 127499.75p -0.3 127519p -0.3 127531p 0.3 127550.25p 0.3 127562.25p -0.3 127581.5p -0.3
+ 127593.5p 0.3 127612.75p 0.3 127624.75p -0.3 127644p -0.3 127656p 0.3 127675.25p 0.3 127687.25p -0.3 127706.5p -0.3
+ 127718.5p 0.3 127737.75p 0.3 127749.75p -0.3 127769p -0.3 127781p 0.3 127800.25p 0.3 127812.25p -0.3 127831.5p -0.3
+ 127843.5p 0.3 127862.75p 0.3 127874.75p -0.3 159394p -0.3 159406p 0.3 159425.25p 0.3 159437.25p -0.3 159456.5p -0.3
+ 159468.5p 0.3 159487.75p 0.3 159499.75p -0.3 159519p -0.3 159531p 0.3 159550.25p 0.3 159562.25p -0.3 159581.5p -0.3
+ 159593.5p 0.3 159612.75p 0.3 159624.75p -0.3 159644p -0.3 159656p 0.3 159675.25p 0.3 159687.25p -0.3 159706.5p -0.3
+ 159718.5p 0.3 159737.75p 0.3 159749.75p -0.3 159769p -0.3 159781p 0.3 159800.25p 0.3 159812.25p -0.3 159831.5p -0.3
+ 159843.5p 0.3 159862.75p 0.3 159874.75p -0.3 191394p -0.3 191406p 0.3 191425.25p 0.3 191437.25p -0.3 191456.5p -0.3
+ 191468.5p 0.3 191487.75p 0.3 191499.75p -0.3 191519p -0.3 191531p 0.3 191550.25p 0.3 191562.25p -0.3 191581.5p -0.3
+ 191593.5p 0.3 191612.75p 0.3 191624.75p -0.3 191644p -0.3 191656p 0.3 191675.25p 0.3 191687.25p -0.3 191706.5p -0.3
+ 191718.5p 0.3 191737.75p 0.3 191749.75p -0.3 191769p -0.3 191781p 0.3 191800.25p 0.3 191812.25p -0.3 191831.5p -0.3
+ 191843.5p 0.3 191862.75p 0.3 191874.75p -0.3 223394p -0.3 223406p 0.3 223425.25p 0.3 223437.25p -0.3 223456.5p -0.3
+ 223468.5p 0.3 223487.75p 0.3 223499.75p -0.3 223519p -0.3 223531p 0.3 223550.25p 0.3 223562.25p -0.3 223581.5p -0.3
+ 223593.5p 0.3 223612.75p 0.3 223624.75p -0.3 223644p -0.3 223656p 0.3 223675.25p 0.3 223687.25p -0.3 223706.5p -0.3
+ 223718.5p 0.3 223737.75p 0.3 223749.75p -0.3 223769p -0.3 223781p 0.3 223800.25p 0.3 223812.25p -0.3 223831.5p -0.3
+ 223843.5p 0.3 223862.75p 0.3 223874.75p -0.3 255394p -0.3 255406p 0.3 255425.25p 0.3 255437.25p -0.3 255456.5p -0.3
+ 255468.5p 0.3 255487.75p 0.3 255499.75p -0.3 255519p -0.3 255531p 0.3 255550.25p 0.3 255562.25p -0.3 255581.5p -0.3
+ 255593.5p 0.3 255612.75p 0.3 255624.75p -0.3 255644p -0.3 255656p 0.3 255675.25p 0.3 255687.25p -0.3 255706.5p -0.3
+ 255718.5p 0.3 255737.75p 0.3 255749.75p -0.3 255769p -0.3 255781p 0.3 255800.25p 0.3 255812.25p -0.3 255831.5p -0.3
+ 255843.5p 0.3 255862.75p 0.3 255874.75p -0.3 287394p -0.3 287406p 0.3 287425.25p 0.3 287437.25p -0.3 287456.5p -0.3
+ 287468.5p 0.3 287487.75p 0.3 287499.75p -0.3 287519p -0.3 287531p 0.3 287550.25p 0.3 287562.25p -0.3 287581.5p -0.3
+ 287593.5p 0.3 287612.75p 0.3 287624.75p -0.3 287644p -0.3 287656p 0.3 287675.25p 0.3 287687.25p -0.3 287706.5p -0.3
+ 287718.5p 0.3 287737.75p 0.3 287749.75p -0.3 287769p -0.3 287781p 0.3 287800.25p 0.3 287812.25p -0.3 287831.5p -0.3
+ 287843.5p 0.3 287862.75p 0.3 287874.75p -0.3 319394p -0.3 319406p 0.3 319425.25p 0.3 319437.25p -0.3 319456.5p -0.3
+ 319468.5p 0.3 319487.75p 0.3 319499.75p -0.3 319519p -0.3 319531p 0.3 319550.25p 0.3 319562.25p -0.3 319581.5p -0.3
+ 319593.5p 0.3 319612.75p 0.3 319624.75p -0.3 319644p -0.3 319656p 0.3 319675.25p 0.3 319687.25p -0.3 319706.5p -0.3
+ 319718.5p 0.3 319737.75p 0.3 319749.75p -0.3 319769p -0.3 319781p 0.3 319800.25p 0.3 319812.25p -0.3 319831.5p -0.3
+ 319843.5p 0.3 319862.75p 0.3 319874.75p -0.3 351394p -0.3 351406p 0.3 351425.25p 0.3 351437.25p -0.3 351456.5p -0.3
+ 351468.5p 0.3 351487.75p 0.3 351499.75p -0.3 351519p -0.3 351531p 0.3 351550.25p 0.3 351562.25p -0.3 351581.5p -0.3
+ 351593.5p 0.3 351612.75p 0.3 351624.75p -0.3 351644p -0.3 351656p 0.3 351675.25p 0.3 351687.25p -0.3 351706.5p -0.3
+ 351718.5p 0.3 351737.75p 0.3 351749.75p -0.3 351769p -0.3 351781p 0.3 351800.25p 0.3 351812.25p -0.3 351831.5p -0.3
+ 351843.5p 0.3 351862.75p 0.3 351874.75p -0.3 383394p -0.3 383406p 0.3 383425.25p 0.3 383437.25p -0.3 383456.5p -0.3
+ 383468.5p 0.3 383487.75p 0.3 383499.75p -0.3 383519p -0.3 383531p 0.3 383550.25p 0.3 383562.25p -0.3 383581.5p -0.3
+ 383593.5p 0.3 383612.75p 0.3 383624.75p -0.3 383644p -0.3 383656p 0.3 383675.25p 0.3 383687.25p -0.3 383706.5p -0.3
+ 383718.5p 0.3 383737.75p 0.3 383749.75p -0.3 383769p -0.3 383781p 0.3 383800.25p 0.3 383812.25p -0.3 383831.5p -0.3
+ 383843.5p 0.3 383862.75p 0.3 383874.75p -0.3 415394p -0.3 415406p 0.3 415425.25p 0.3 415437.25p -0.3 415456.5p -0.3
+ 415468.5p 0.3 415487.75p 0.3 415499.75p -0.3 415519p -0.3 415531p 0.3 415550.25p 0.3 415562.25p -0.3 415581.5p -0.3
+ 415593.5p 0.3 415612.75p 0.3 415624.75p -0.3 415644p -0.3 415656p 0.3 415675.25p 0.3 415687.25p -0.3 415706.5p -0.3
+ 415718.5p 0.3 415737.75p 0.3 415749.75p -0.3 415769p -0.3 415781p 0.3 415800.25p 0.3 415812.25p -0.3 415831.5p -0.3
+ 415843.5p 0.3 415862.75p 0.3 415874.75p -0.3 447394p -0.3 447406p 0.3 447425.25p 0.3 447437.25p -0.3 447456.5p -0.3
+ 447468.5p 0.3 447487.75p 0.3 447499.75p -0.3 447519p -0.3 447531p 0.3 447550.25p 0.3 447562.25p -0.3 447581.5p -0.3
+ 447593.5p 0.3 447612.75p 0.3 447624.75p -0.3 447644p -0.3 447656p 0.3 447675.25p 0.3 447687.25p -0.3 447706.5p -0.3
+ 447718.5p 0.3 447737.75p 0.3 447749.75p -0.3 447769p -0.3 447781p 0.3 447800.25p 0.3 447812.25p -0.3 447831.5p -0.3
+ 447843.5p 0.3 447862.75p 0.3 447874.75p -0.3 479394p -0.3 479406p 0.3 479425.25p 0.3 479437.25p -0.3 479456.5p -0.3
+ 479468.5p 0.3 479487.75p 0.3 479499.75p -0.3 479519p -0.3 479531p 0.3 479550.25p 0.3 479562.25p -0.3 479581.5p -0.3
+ 479593.5p 0.3 479612.75p 0.3 479624.75p -0.3 479644p -0.3 479656p 0.3 479675.25p 0.3 479687.25p -0.3 479706.5p -0.3
+ 479718.5p 0.3 479737.75p 0.3 479749.75p -0.3 479769p -0.3 479781p 0.3 479800.25p 0.3 479812.25p -0.3 479831.5p -0.3
+ 479843.5p 0.3 479862.75p 0.3 479874.75p -0.3 511394p -0.3 511406p 0.3 511425.25p 0.3 511437.25p -0.3 511456.5p -0.3
+ 511468.5p 0.3 511487.75p 0.3 511499.75p -0.3 511519p -0.3 511531p 0.3 511550.25p 0.3 511562.25p -0.3 511581.5p -0.3
+ 511593.5p 0.3 511612.75p 0.3 511624.75p -0.3 511644p -0.3 511656p 0.3 511675.25p 0.3 511687.25p -0.3 511706.5p -0.3
+ 511718.5p 0.3 511737.75p 0.3 511749.75p -0.3 511769p -0.3 511781p 0.3 511800.25p 0.3 511812.25p -0.3 511831.5p -0.3
+ 511843.5p 0.3 511862.75p 0.3 511874.75p -0.3 543394p -0.3 543406p 0.3 543425.25p 0.3 543437.25p -0.3 543456.5p -0.3
+ 543468.5p 0.3 543487.75p 0.3 543499.75p -0.3 543519p -0.3 543531p 0.3 543550.25p 0.3 543562.25p -0.3 543581.5p -0.3
+ 543593.5p 0.3 543612.75p 0.3 543624.75p -0.3 543644p -0.3 543656p 0.3 543675.25p 0.3 543687.25p -0.3 543706.5p -0.3
+ 543718.5p 0.3 543737.75p 0.3 543749.75p -0.3 543769p -0.3 543781p 0.3 543800.25p 0.3 543812.25p -0.3 543831.5p -0.3
+ 543843.5p 0.3 543862.75p 0.3 543874.75p -0.3 575394p -0.3 575406p 0.3 575425.25p 0.3 575437.25p -0.3 575456.5p -0.3
+ 575468.5p 0.3 575487.75p 0.3 575499.75p -0.3 575519p -0.3 575531p 0.3 575550.25p 0.3 575562.25p -0.3 575581.5p -0.3
+ 575593.5p 0.3 575612.75p 0.3 575624.75p -0.3 575644p -0.3 575656p 0.3 575675.25p 0.3 575687.25p -0.3 575706.5p -0.3
+ 575718.5p 0.3 575737.75p 0.3 575749.75p -0.3 575769p -0.3 575781p 0.3 575800.25p 0.3 575812.25p -0.3 575831.5p -0.3
+ 575843.5p 0.3 575862.75p 0.3 575874.75p -0.3
+ )
rckp cksp ckbp 50
rckn cksn ckbn 50
cckpadp ckbp 0 150f
cckpadn ckbn 0 150f
cckp ckbp ckp 100n
cckn ckbn ckn 100n
cckrxpadp ckp 0 150f
cckrxpadn ckn 0 150f
xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc 0 clk_rx

* SPICE LEVELS
.include $ROOT/spice/demux2.sp

* OPERATING POINT
* Gear with trtol=1, because with the trapezoidal rule the step after a held stretch
* failed at a flip-flop flip with the time step near 1e-22 s.
.options noopiter method=gear trtol=1
.include $ROOT/bench/parts/trim_thermal.sp
.ic v(xff.mp)={vdd} v(xff.mn)={vdd - 0.3}

.control
* Every vector is made here, before the first analysis, so that it lives in the constant
* plot and outlasts the transient plots of the passes.
let slot = 32n
let hold = 31.4n
let ui = 62.5p
let delay = 45p
let span = 160m
let corner = $temp
let vline = 0
let code_cold = -1
let code_corner = -1
let residual = -1
let hot = -1
let ptemp = 0
let dotrim = 0
let shift = 0
let slots = 0
let k = 0
let code = 0
let bit = 0
let target = 0
let short = 0
let x = 0
let lo = 0
let hi = 0
let vzero = 0
let vlo = 0
let vhi = 0
let ones_seen = 0
let zeros_seen = 0
let measuring = 0
let trial = 0
let kind = 0
let units = 0
let rest = 0
let half = 0
let kk = 0
let level = 0
let tstop = 0
let tnext = 0
let n = 0
let idx = 0
let next = 0
let i = 0
let ts = 0
let tnow = 0
let searching = 0
let fraction = 0
let value = 0
let ones = 0
let last = 0
let offset = 0
let preset = 0
let first = 0
let tswitch = 0
let tsettled = 0
let flip_up = 0
let flip_down = 0
let found = 0
let hysteresis = 0
let hysteresis_corner = -1
let inputmv = 0
let lines = vector(22)
let previous = vector(22)
let t0 = 0
let t1 = 0
let old = 0
let new = 0

* PASSES
* The corner's own temperature trims and reads its code. The cold code is trimmed with
* every device 0 C warm and read with every device at 100 C, on the same sample.
* ngspice keeps the corner's temperature and each device takes the difference as its own
* temperature offset, because the sample's mismatch must stay through both.
foreach pass 0 1 2
  let ptemp = corner
  let dotrim = 1
  let kind = 1
  if $pass eq 1
    let ptemp = 0
    let kind = 0
  end
  if $pass eq 2
    let ptemp = 100
    let dotrim = 0
    let kind = 2
  end
  let slots = 8 * dotrim + 19 * (kind gt 0)
  if $pass eq 1 and abs(corner) lt 0.5
    let code_cold = code_corner
    let slots = 0
  end
  if slots gt 0
    if $pass gt 0
      let shift = ptemp - corner
      alterparam npn13g2 dtemp = {0+($&shift)}
      alterparam sg13_lv_nmos trise = {0+($&shift)}
      alterparam sg13_lv_pmos trise = {0+($&shift)}
      alterparam sg13_hv_nmos trise = {0+($&shift)}
      alterparam sg13_hv_pmos trise = {0+($&shift)}
      alterparam rppd trise = {0+($&shift)}
      alterparam rsil trise = {0+($&shift)}
      alterparam rhigh trise = {0+($&shift)}
      reset
    end
    let code = 128
    let bit = 128
    let k = 0
    while k lt slots

      * LINES, SHORT AND TRANSMITTER OF THE SLOT
      * A trim step drives its code with the short asserted. A reading opens the short
      * and holds the input idle for one slot. Then it bisects the transmitter's level
      * for the flip over nine slots with the decision set to zero first, and over nine
      * with it set to one, because the flip-flop remembers its last decision.
      let measuring = k - 8 * dotrim
      let preset = 0
      if measuring lt 0
        let target = code
        let short = vline
        let x = 0
      else
        let trial = measuring
        let target = code_cold
        if kind eq 1
          let target = code
        end
        let short = 0
        let x = 0
        if trial gt 0.5
          let x = (lo + hi) / 2
          let preset = -span / 2
        end
        if trial gt 9.5
          let preset = span / 2
        end
      end
      * Each source steps from its old level over a real edge at the start of the slot,
      * because a level altered without a breakpoint stopped a later time step.
      let t0 = k * slot + 20p
      let tswitch = k * slot + hold + 3.5 * ui + 10p
      let tsettled = tswitch + 12p
      let units = floor(target / 16)
      let rest = target - 16 * units
      let kk = 0
      while kk lt 15
        let lines[kk] = vline * (units gt kk)
        let kk = kk + 1
      end
      while kk lt 19
        let half = floor(rest / 2)
        let lines[kk] = vline * (rest - 2 * half)
        let rest = half
        let kk = kk + 1
      end
      let lines[19] = x / 2
      let lines[20] = -x / 2
      let lines[21] = short
      if vline gt 0
        let kk = 0
        foreach name vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vb0 vb1 vb2 vb3 vtxp vtxn vtrim
          let old = previous[kk]
          let new = lines[kk]
          let t1 = t0 + 50p
          if kk gt 18.5 and kk lt 20.5
            let t1 = t0 + 12p
          end
          if k eq 0
            alter $name pwl = [ 0 $&new ]
          else
            if measuring ge 1 and kk gt 18.5 and kk lt 20.5
              let first = preset / 2 * (39 - 2 * kk)
              alter $name pwl = [ 0 $&old $&t0 $&old $&t1 $&first $&tswitch $&first $&tsettled $&new ]
            else
              alter $name pwl = [ 0 $&old $&t0 $&old $&t1 $&new ]
            end
          end
          let previous[kk] = new
          let kk = kk + 1
        end
      end

      * RUN TO THE END OF THE SLOT
      if k eq 0
        delete all
        let kk = 1
        while kk lt slots
          let tnext = kk * slot + 20p
          stop when time = $&tnext
          let kk = kk + 1
        end
        let tstop = slots * slot + 20p
        tran 5p $&tstop 0 200p
        if vline le 0
          let vline = v(vdd)[0]
          let kk = 0
          while kk lt 22
            let previous[kk] = vline * ((kk lt 8) or (kk eq 21))
            let kk = kk + 1
          end
        end
      else
        resume
      end

      * DECISIONS
      * The last four of the burst count, each read 45 ps after its rising clock edge on
      * the slicer's output pair, which carries the demultiplexer's input.
      let n = length(time)
      let idx = n - 2
      let last = v(eqp)[n - 1] - v(eqn)[n - 1]
      let ones = 0
      let i = 7
      while i gt 3
        let ts = k * slot + hold + (i + 0.5) * ui + delay
        let searching = 1
        while searching gt 0
          let tnow = time[$&idx]
          if tnow gt ts and idx gt 0
            let idx = idx - 1
          else
            let searching = 0
          end
        end
        let next = idx + 1
        let fraction = (ts - time[$&idx]) / (time[$&next] - time[$&idx])
        let value = v(qp)[$&idx] - v(qn)[$&idx]
        let value = value + fraction * (v(qp)[$&next] - v(qn)[$&next] - value)
        let ones = ones + (value gt 0)
        let i = i - 1
      end

      let inputmv = 1000 * (last - vzero * (measuring ge 1))
      echo "slot $&k at $&ptemp C: code $&target, input $&inputmv mV, ones $&ones of 4"

      * TRIM STEP
      * As the sequencer does: keep the bit while at least half of the decisions are ones,
      * then try the next lower bit.
      if measuring lt 0
        if 2 * ones lt 4
          let code = code - bit
        end
        let code = code + floor(bit / 2)
        let bit = floor(bit / 2)
        if measuring eq -1
          if $pass eq 0
            let code_corner = code
          else
            let code_cold = code
          end
          echo "trim at $&ptemp C: code $&code"
        end
      end

      * READING
      * Each flip lies between the highest level read as zeros and the lowest read as
      * ones, taken at the slicer input. The offset is the distance of their mean from
      * the idle input, and their difference is the flip-flop's hysteresis.
      if measuring ge 0
        if trial gt 0.5
          if 2 * ones ge 4
            let hi = x
            let vhi = last
            let ones_seen = 1
          else
            let lo = x
            let vlo = last
            let zeros_seen = 1
          end
        end
        if trial eq 0 or trial eq 9
          if trial eq 0
            let vzero = last
          else
            let flip_up = (vlo + vhi) / 2
            let found = ones_seen * zeros_seen
          end
          let lo = -span / 2
          let hi = span / 2
          let ones_seen = 0
          let zeros_seen = 0
        end
        if trial eq 18
          let flip_down = (vlo + vhi) / 2
          let found = found * ones_seen * zeros_seen
          if found gt 0.5
            let offset = 1000 * ((flip_up + flip_down) / 2 - vzero)
            let hysteresis = 1000 * (flip_up - flip_down)
            echo "offset at $&ptemp C, code $&target: $&offset mV, hysteresis $&hysteresis mV"
            if kind eq 1
              let residual = abs(offset)
              let hysteresis_corner = hysteresis
            else
              let hot = abs(offset)
            end
          else
            echo "trim: no flip within the transmitter's span at $&ptemp C, code $&target"
          end
        end
      end
      let k = k + 1
    end
  end
end

* FIGURES
* A reading that found no flip leaves its figure unprinted, so the run fails.
echo "trim_code = $&code_corner"
echo "cold_trim_code = $&code_cold"
if residual ge 0
  echo "residual_mv = $&residual"
  echo "hysteresis_mv = $&hysteresis_corner"
end
if hot ge 0
  echo "hot_residual_mv = $&hot"
end
rusage
.endc
.end
