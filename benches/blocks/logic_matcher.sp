* matcher bench: nine chip streams, wake must rise for 11101 11101 only
.include ../../build/models/tt.spice
.include ../../build/xschem/matcher.spice
.temp 27
.option seed=1

.subckt loadinv a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

vdd vdd 0 1.8
vl vl 0 1.8

* nbias as the reference delivers it: 25 na into a unit diode
ibias vl nb0 25n
rbias nb0 nbias 10k
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* taps of one chip stream, each delayed by its half-chip count
vq1 q1src 0 pwl( 0n 0 500n 0 503n 1.8 1500n 1.8 1503n 0 2500n 0 2503n 1.8 3500n 1.8 3503n 0
+ 4500n 0 4503n 1.8 7500n 1.8 7503n 0 8500n 0 8503n 1.8 12500n 1.8 12503n 0
+ 13500n 0 13503n 1.8 14500n 1.8 14503n 0 19500n 0 19503n 1.8 20500n 1.8
+ 20503n 0 21500n 0 21503n 1.8 22500n 1.8 22503n 0 23500n 0 23503n 1.8 26500n 1.8
+ 26503n 0 27500n 0 27503n 1.8 30500n 1.8 30503n 0 31500n 0 31503n 1.8 33500n 1.8
+ 33503n 0 38500n 0 38503n 1.8 39500n 1.8 39503n 0 40500n 0 40503n 1.8 41500n 1.8
+ 41503n 0 42500n 0 42503n 1.8 45500n 1.8 45503n 0 46500n 0 46503n 1.8 48500n 1.8
+ 48503n 0 49500n 0 49503n 1.8 52500n 1.8 52503n 0 57500n 0 57503n 1.8 58500n 1.8
+ 58503n 0 59500n 0 59503n 1.8 60500n 1.8 60503n 0 61500n 0 61503n 1.8 64500n 1.8
+ 64503n 0 65500n 0 65503n 1.8 69500n 1.8 69503n 0 76500n 0 76503n 1.8 77500n 1.8
+ 77503n 0 78500n 0 78503n 1.8 79500n 1.8 79503n 0 80500n 0 80503n 1.8 82500n 1.8
+ 82503n 0 83500n 0 83503n 1.8 88500n 1.8 88503n 0 89500n 0 89503n 1.8 90500n 1.8
+ 90503n 0 95500n 0 95503n 1.8 96500n 1.8 96503n 0 97500n 0 97503n 1.8 98500n 1.8
+ 98503n 0 99500n 0 99503n 1.8 100500n 1.8 100503n 0 101500n 0 101503n 1.8
+ 107500n 1.8 107503n 0 108500n 0 108503n 1.8 109500n 1.8 109503n 0 114500n 0
+ 114503n 1.8 115500n 1.8 115503n 0 116500n 0 116503n 1.8 117500n 1.8 117503n 0
+ 118500n 0 118503n 1.8 121500n 1.8 121503n 0 123500n 0 123503n 1.8 126500n 1.8
+ 126503n 0 127500n 0 127503n 1.8 128500n 1.8 128503n 0 133500n 0 133503n 1.8
+ 134500n 1.8 134503n 0 135500n 0 135503n 1.8 136500n 1.8 136503n 0 137500n 0
+ 137503n 1.8 147500n 1.8 147503n 0 152500n 0 152503n 1.8 153500n 1.8 153503n 0
+ 154500n 0 154503n 1.8 155500n 1.8 155503n 0)
rq1 q1src q1 1k
vq3 q3src 0 pwl( 0n 0 1503n 0 1506n 1.8 2503n 1.8 2506n 0 3503n 0 3506n 1.8 4503n 1.8 4506n 0
+ 5503n 0 5506n 1.8 8503n 1.8 8506n 0 9503n 0 9506n 1.8 13503n 1.8 13506n 0
+ 14503n 0 14506n 1.8 15503n 1.8 15506n 0 20503n 0 20506n 1.8 21503n 1.8
+ 21506n 0 22503n 0 22506n 1.8 23503n 1.8 23506n 0 24503n 0 24506n 1.8 27503n 1.8
+ 27506n 0 28503n 0 28506n 1.8 31503n 1.8 31506n 0 32503n 0 32506n 1.8 34503n 1.8
+ 34506n 0 39503n 0 39506n 1.8 40503n 1.8 40506n 0 41503n 0 41506n 1.8 42503n 1.8
+ 42506n 0 43503n 0 43506n 1.8 46503n 1.8 46506n 0 47503n 0 47506n 1.8 49503n 1.8
+ 49506n 0 50503n 0 50506n 1.8 53503n 1.8 53506n 0 58503n 0 58506n 1.8 59503n 1.8
+ 59506n 0 60503n 0 60506n 1.8 61503n 1.8 61506n 0 62503n 0 62506n 1.8 65503n 1.8
+ 65506n 0 66503n 0 66506n 1.8 70503n 1.8 70506n 0 77503n 0 77506n 1.8 78503n 1.8
+ 78506n 0 79503n 0 79506n 1.8 80503n 1.8 80506n 0 81503n 0 81506n 1.8 83503n 1.8
+ 83506n 0 84503n 0 84506n 1.8 89503n 1.8 89506n 0 90503n 0 90506n 1.8 91503n 1.8
+ 91506n 0 96503n 0 96506n 1.8 97503n 1.8 97506n 0 98503n 0 98506n 1.8 99503n 1.8
+ 99506n 0 100503n 0 100506n 1.8 101503n 1.8 101506n 0 102503n 0 102506n 1.8
+ 108503n 1.8 108506n 0 109503n 0 109506n 1.8 110503n 1.8 110506n 0 115503n 0
+ 115506n 1.8 116503n 1.8 116506n 0 117503n 0 117506n 1.8 118503n 1.8 118506n 0
+ 119503n 0 119506n 1.8 122503n 1.8 122506n 0 124503n 0 124506n 1.8 127503n 1.8
+ 127506n 0 128503n 0 128506n 1.8 129503n 1.8 129506n 0 134503n 0 134506n 1.8
+ 135503n 1.8 135506n 0 136503n 0 136506n 1.8 137503n 1.8 137506n 0 138503n 0
+ 138506n 1.8 148503n 1.8 148506n 0 153503n 0 153506n 1.8 154503n 1.8 154506n 0
+ 155503n 0 155506n 1.8 156503n 1.8 156506n 0)
rq3 q3src q3 1k
vq5 q5src 0 pwl( 0n 0 2498n 0 2501n 1.8 3498n 1.8 3501n 0 4498n 0 4501n 1.8 5498n 1.8 5501n 0
+ 6498n 0 6501n 1.8 9498n 1.8 9501n 0 10498n 0 10501n 1.8 14498n 1.8 14501n 0
+ 15498n 0 15501n 1.8 16498n 1.8 16501n 0 21498n 0 21501n 1.8 22498n 1.8
+ 22501n 0 23498n 0 23501n 1.8 24498n 1.8 24501n 0 25498n 0 25501n 1.8 28498n 1.8
+ 28501n 0 29498n 0 29501n 1.8 32498n 1.8 32501n 0 33498n 0 33501n 1.8 35498n 1.8
+ 35501n 0 40498n 0 40501n 1.8 41498n 1.8 41501n 0 42498n 0 42501n 1.8 43498n 1.8
+ 43501n 0 44498n 0 44501n 1.8 47498n 1.8 47501n 0 48498n 0 48501n 1.8 50498n 1.8
+ 50501n 0 51498n 0 51501n 1.8 54498n 1.8 54501n 0 59498n 0 59501n 1.8 60498n 1.8
+ 60501n 0 61498n 0 61501n 1.8 62498n 1.8 62501n 0 63498n 0 63501n 1.8 66498n 1.8
+ 66501n 0 67498n 0 67501n 1.8 71498n 1.8 71501n 0 78498n 0 78501n 1.8 79498n 1.8
+ 79501n 0 80498n 0 80501n 1.8 81498n 1.8 81501n 0 82498n 0 82501n 1.8 84498n 1.8
+ 84501n 0 85498n 0 85501n 1.8 90498n 1.8 90501n 0 91498n 0 91501n 1.8 92498n 1.8
+ 92501n 0 97498n 0 97501n 1.8 98498n 1.8 98501n 0 99498n 0 99501n 1.8 100498n 1.8
+ 100501n 0 101498n 0 101501n 1.8 102498n 1.8 102501n 0 103498n 0 103501n 1.8
+ 109498n 1.8 109501n 0 110498n 0 110501n 1.8 111498n 1.8 111501n 0 116498n 0
+ 116501n 1.8 117498n 1.8 117501n 0 118498n 0 118501n 1.8 119498n 1.8 119501n 0
+ 120498n 0 120501n 1.8 123498n 1.8 123501n 0 125498n 0 125501n 1.8 128498n 1.8
+ 128501n 0 129498n 0 129501n 1.8 130498n 1.8 130501n 0 135498n 0 135501n 1.8
+ 136498n 1.8 136501n 0 137498n 0 137501n 1.8 138498n 1.8 138501n 0 139498n 0
+ 139501n 1.8 149498n 1.8 149501n 0 154498n 0 154501n 1.8 155498n 1.8 155501n 0
+ 156498n 0 156501n 1.8 157498n 1.8 157501n 0)
rq5 q5src q5 1k
vq7 q7src 0 pwl( 0n 0 3505n 0 3508n 1.8 4505n 1.8 4508n 0 5505n 0 5508n 1.8 6505n 1.8 6508n 0
+ 7505n 0 7508n 1.8 10505n 1.8 10508n 0 11505n 0 11508n 1.8 15505n 1.8 15508n 0
+ 16505n 0 16508n 1.8 17505n 1.8 17508n 0 22505n 0 22508n 1.8 23505n 1.8
+ 23508n 0 24505n 0 24508n 1.8 25505n 1.8 25508n 0 26505n 0 26508n 1.8 29505n 1.8
+ 29508n 0 30505n 0 30508n 1.8 33505n 1.8 33508n 0 34505n 0 34508n 1.8 36505n 1.8
+ 36508n 0 41505n 0 41508n 1.8 42505n 1.8 42508n 0 43505n 0 43508n 1.8 44505n 1.8
+ 44508n 0 45505n 0 45508n 1.8 48505n 1.8 48508n 0 49505n 0 49508n 1.8 51505n 1.8
+ 51508n 0 52505n 0 52508n 1.8 55505n 1.8 55508n 0 60505n 0 60508n 1.8 61505n 1.8
+ 61508n 0 62505n 0 62508n 1.8 63505n 1.8 63508n 0 64505n 0 64508n 1.8 67505n 1.8
+ 67508n 0 68505n 0 68508n 1.8 72505n 1.8 72508n 0 79505n 0 79508n 1.8 80505n 1.8
+ 80508n 0 81505n 0 81508n 1.8 82505n 1.8 82508n 0 83505n 0 83508n 1.8 85505n 1.8
+ 85508n 0 86505n 0 86508n 1.8 91505n 1.8 91508n 0 92505n 0 92508n 1.8 93505n 1.8
+ 93508n 0 98505n 0 98508n 1.8 99505n 1.8 99508n 0 100505n 0 100508n 1.8
+ 101505n 1.8 101508n 0 102505n 0 102508n 1.8 103505n 1.8 103508n 0 104505n 0
+ 104508n 1.8 110505n 1.8 110508n 0 111505n 0 111508n 1.8 112505n 1.8 112508n 0
+ 117505n 0 117508n 1.8 118505n 1.8 118508n 0 119505n 0 119508n 1.8 120505n 1.8
+ 120508n 0 121505n 0 121508n 1.8 124505n 1.8 124508n 0 126505n 0 126508n 1.8
+ 129505n 1.8 129508n 0 130505n 0 130508n 1.8 131505n 1.8 131508n 0 136505n 0
+ 136508n 1.8 137505n 1.8 137508n 0 138505n 0 138508n 1.8 139505n 1.8 139508n 0
+ 140505n 0 140508n 1.8 150505n 1.8 150508n 0 155505n 0 155508n 1.8 156505n 1.8
+ 156508n 0 157505n 0 157508n 1.8 158505n 1.8 158508n 0)
rq7 q7src q7 1k
vq9 q9src 0 pwl( 0n 0 4501n 0 4504n 1.8 5501n 1.8 5504n 0 6501n 0 6504n 1.8 7501n 1.8 7504n 0
+ 8501n 0 8504n 1.8 11501n 1.8 11504n 0 12501n 0 12504n 1.8 16501n 1.8 16504n 0
+ 17501n 0 17504n 1.8 18501n 1.8 18504n 0 23501n 0 23504n 1.8 24501n 1.8
+ 24504n 0 25501n 0 25504n 1.8 26501n 1.8 26504n 0 27501n 0 27504n 1.8 30501n 1.8
+ 30504n 0 31501n 0 31504n 1.8 34501n 1.8 34504n 0 35501n 0 35504n 1.8 37501n 1.8
+ 37504n 0 42501n 0 42504n 1.8 43501n 1.8 43504n 0 44501n 0 44504n 1.8 45501n 1.8
+ 45504n 0 46501n 0 46504n 1.8 49501n 1.8 49504n 0 50501n 0 50504n 1.8 52501n 1.8
+ 52504n 0 53501n 0 53504n 1.8 56501n 1.8 56504n 0 61501n 0 61504n 1.8 62501n 1.8
+ 62504n 0 63501n 0 63504n 1.8 64501n 1.8 64504n 0 65501n 0 65504n 1.8 68501n 1.8
+ 68504n 0 69501n 0 69504n 1.8 73501n 1.8 73504n 0 80501n 0 80504n 1.8 81501n 1.8
+ 81504n 0 82501n 0 82504n 1.8 83501n 1.8 83504n 0 84501n 0 84504n 1.8 86501n 1.8
+ 86504n 0 87501n 0 87504n 1.8 92501n 1.8 92504n 0 93501n 0 93504n 1.8 94501n 1.8
+ 94504n 0 99501n 0 99504n 1.8 100501n 1.8 100504n 0 101501n 0 101504n 1.8
+ 102501n 1.8 102504n 0 103501n 0 103504n 1.8 104501n 1.8 104504n 0 105501n 0
+ 105504n 1.8 111501n 1.8 111504n 0 112501n 0 112504n 1.8 113501n 1.8 113504n 0
+ 118501n 0 118504n 1.8 119501n 1.8 119504n 0 120501n 0 120504n 1.8 121501n 1.8
+ 121504n 0 122501n 0 122504n 1.8 125501n 1.8 125504n 0 127501n 0 127504n 1.8
+ 130501n 1.8 130504n 0 131501n 0 131504n 1.8 132501n 1.8 132504n 0 137501n 0
+ 137504n 1.8 138501n 1.8 138504n 0 139501n 0 139504n 1.8 140501n 1.8 140504n 0
+ 141501n 0 141504n 1.8 151501n 1.8 151504n 0 156501n 0 156504n 1.8 157501n 1.8
+ 157504n 0 158501n 0 158504n 1.8 159501n 1.8 159504n 0)
rq9 q9src q9 1k
vrst rsrc 0 pwl( 0n 1.8 500n 1.8 520n 0 19000n 0 19020n 1.8 19500n 1.8 19520n 0 38000n 0
+ 38020n 1.8 38500n 1.8 38520n 0 57000n 0 57020n 1.8 57500n 1.8 57520n 0
+ 76000n 0 76020n 1.8 76500n 1.8 76520n 0 95000n 0 95020n 1.8 95500n 1.8
+ 95520n 0 114000n 0 114020n 1.8 114500n 1.8 114520n 0 133000n 0 133020n 1.8
+ 133500n 1.8 133520n 0 152000n 0 152020n 1.8 152500n 1.8 152520n 0)
rrst rsrc rst 1k

* window chain model: elapsed launch time in volts per microsecond, cleared within a few ns
bclk 0 tw i = v(launch) > 0.9 ? 1e-6 : -1e-3 * v(tw)
ctw tw 0 1p
bw9 w9src 0 v = 0.9 * (1 + tanh((v(tw) - 4.5) / 0.01))
bw11 w11src 0 v = 0.9 * (1 + tanh((v(tw) - 5.5) / 0.01))
rw9 w9src w9 1k
rw11 w11src w11 1k

xdut q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd 0 matcher
xlt1 te vl 0 loadinv
xlt2 te vl 0 loadinv
xll1 launch vl 0 loadinv
xll2 launch vl 0 loadinv
xlr1 wrst vl 0 loadinv
xlr2 wrst vl 0 loadinv
cwake wake 0 50f

.control
set num_threads=1
save wake launch wrst te i(vdd) xdut.m xdut.fm
foreach step 2n 50n
  tran $step 171u
  echo "tran $step"
  meas tran wake1 find v(wake) at=18.95u
  echo "11101 11101  expect 1  wake $&wake1"
  meas tran wake2 find v(wake) at=37.95u
  echo "11101 11011  expect 0  wake $&wake2"
  meas tran wake3 find v(wake) at=56.95u
  echo "11101 10111  expect 0  wake $&wake3"
  meas tran wake4 find v(wake) at=75.95u
  echo "11101 11100  expect 0  wake $&wake4"
  meas tran wake5 find v(wake) at=94.95u
  echo "11011 11101  expect 0  wake $&wake5"
  meas tran wake6 find v(wake) at=113.95u
  echo "10111 11101  expect 0  wake $&wake6"
  meas tran wake7 find v(wake) at=132.95u
  echo "11100 11101  expect 0  wake $&wake7"
  meas tran wake8 find v(wake) at=151.95u
  echo "11111 11111  expect 0  wake $&wake8"
  meas tran wake9 find v(wake) at=170.95u
  echo "00000 00000  expect 0  wake $&wake9"
  meas tran t_m when v(xdut.m)=0.9 rise=1 td=8.4u
  meas tran t_fm when v(xdut.fm)=0.9 rise=1
  let filter_ns = (t_fm - t_m) * 1e9
  meas tran t_fm2 when v(xdut.fm)=0.9 rise=2
  meas tran t_wrst when v(wrst)=0.9 rise=1
  meas tran t_launch when v(launch)=0.9 rise=2
  meas tran t_wake when v(wake)=0.9 rise=1
  let restart_ns = (t_wrst - t_fm2) * 1e9
  let clear_ns = (t_launch - t_wrst) * 1e9
  let wake_ns = (t_wake - t_fm2) * 1e9
  print filter_ns restart_ns clear_ns wake_ns
  meas tran q_all integ i(vdd) from=0 to=171u
  let e_edge_pj = -1.8 * q_all / 78 * 1e12
  print e_edge_pj
  meas tran i_idle avg i(vdd) from=169u to=171u
end
.endc
.end
