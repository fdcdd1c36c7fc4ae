* matcher testbench: taps built from din, preamble, wrong pairs and a valid set
* run from build/work/<name>: ngspice -b ../../../benches/blocks/logic_matcher.sp
* matcher 109 devices; 2.94 Newton iterations a point at these settings, 2.63 at reltol 1e-4
.include ../../models/tt.spice
.include ../../xschem/matcher.spice
.temp 27
* pivrel 1e-2: with the default 1e-3 a closed latch flipped in one step while a ramp
* detector crossed its threshold slowly; stricter pivoting removed that case
.option seed=1 method=gear reltol=1e-3 chgtol=1e-16 bypass=0 pivrel=1e-2

.subckt loadinv a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* supplies and the bias as the reference gives it
vdd vdd 0 1.8
vl vl 0 1.8
ibias vl nbias 25n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* taps as the line makes them, din delayed by k half-chips, 20 ns edges
vq1 q1s 0 pwl( 0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0
+ 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0
+ 12u 0 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8
+ 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0
+ 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8
+ 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0
+ 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8
+ 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0
+ 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8
+ 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0
+ 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8
+ 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 61u 1.8 61.02u 0 71u 0
+ 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8
+ 76.02u 0 77u 0 77.02u 1.8 78u 1.8 78.02u 0 79u 0 79.02u 1.8 82u 1.8 82.02u 0 83u 0
+ 83.02u 1.8 86u 1.8 86.02u 0 87u 0 87.02u 1.8 89u 1.8 89.02u 0 97u 0 97.02u 1.8 98u 1.8
+ 98.02u 0 99u 0 99.02u 1.8 100u 1.8 100.02u 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 103u 0
+ 103.02u 1.8 104u 1.8 104.02u 0 105u 0 105.02u 1.8 108u 1.8 108.02u 0 109u 0 109.02u 1.8
+ 111u 1.8 111.02u 0 112u 0 112.02u 1.8 115u 1.8 115.02u 0 123u 0 123.02u 1.8 124u 1.8
+ 124.02u 0 125u 0 125.02u 1.8 126u 1.8 126.02u 0 127u 0 127.02u 1.8 128u 1.8 128.02u 0
+ 129u 0 129.02u 1.8 130u 1.8 130.02u 0 131u 0 131.02u 1.8 134u 1.8 134.02u 0 135u 0
+ 135.02u 1.8 139u 1.8 139.02u 0 149u 0 149.02u 1.8 150u 1.8 150.02u 0 151u 0 151.02u 1.8
+ 152u 1.8 152.02u 0 153u 0 153.02u 1.8 154u 1.8 154.02u 0 155u 0 155.02u 1.8 156u 1.8
+ 156.02u 0 157u 0 157.02u 1.8 159u 1.8 159.02u 0 160u 0 160.02u 1.8 165u 1.8 165.02u 0
+ 166u 0 166.02u 1.8 167u 1.8 167.02u 0 175u 0 175.02u 1.8 176u 1.8 176.02u 0 177u 0
+ 177.02u 1.8 178u 1.8 178.02u 0 179u 0 179.02u 1.8 180u 1.8 180.02u 0 181u 0 181.02u 1.8
+ 182u 1.8 182.02u 0 183u 0 183.02u 1.8 184u 1.8 184.02u 0 185u 0 185.02u 1.8 191u 1.8
+ 191.02u 0 192u 0 192.02u 1.8 193u 1.8 193.02u 0 201u 0 201.02u 1.8 202u 1.8 202.02u 0
+ 203u 0 203.02u 1.8 204u 1.8 204.02u 0 205u 0 205.02u 1.8 206u 1.8 206.02u 0 207u 0
+ 207.02u 1.8 208u 1.8 208.02u 0 209u 0 209.02u 1.8 212u 1.8 212.02u 0 214u 0 214.02u 1.8
+ 217u 1.8 217.02u 0 218u 0 218.02u 1.8 219u 1.8 219.02u 0 227u 0 227.02u 1.8 228u 1.8
+ 228.02u 0 229u 0 229.02u 1.8 230u 1.8 230.02u 0 231u 0 231.02u 1.8 232u 1.8 232.02u 0
+ 233u 0 233.02u 1.8 234u 1.8 234.02u 0 235u 0 235.02u 1.8 245u 1.8 245.02u 0 253u 0
+ 253.02u 1.8 254u 1.8 254.02u 0 255u 0 255.02u 1.8 256u 1.8 256.02u 0 257u 0 257.02u 1.8
+ 258u 1.8 258.02u 0 259u 0 259.02u 1.8 260u 1.8 260.02u 0 279u 0 279.02u 1.8 280u 1.8
+ 280.02u 0 281u 0 281.02u 1.8 282u 1.8 282.02u 0 283u 0 283.02u 1.8 284u 1.8 284.02u 0
+ 285u 0 285.02u 1.8 286u 1.8 286.02u 0 287u 0 287.02u 1.8 290u 1.8 290.02u 0 291u 0
+ 291.02u 1.8 295u 1.8 295.02u 0 296u 0 296.02u 1.8 297u 1.8 297.02u 0 299u 0 299.02u 1.8
+ 300u 1.8 300.02u 0 301u 0 301.02u 1.8 305u 1.8 305.02u 0 307u 0 307.02u 1.8 308u 1.8
+ 308.02u 0 309u 0 309.02u 1.8 311u 1.8 311.02u 0 312u 0 312.02u 1.8 314u 1.8 314.02u 0
+ 316u 0 316.02u 1.8 317u 1.8 317.02u 0 321u 0 321.02u 1.8 322u 1.8 322.02u 0 323u 0
+ 323.02u 1.8 324u 1.8 324.02u 0 326u 0 326.02u 1.8 328u 1.8 328.02u 0 329u 0 329.02u 1.8
+ 330u 1.8 330.02u 0 332u 0 332.02u 1.8 334u 1.8 334.02u 0 335u 0 335.02u 1.8 336u 1.8
+ 336.02u 0 338u 0 338.02u 1.8 339u 1.8 339.02u 0 340u 0 340.02u 1.8 342u 1.8 342.02u 0
+ 343u 0 343.02u 1.8 347u 1.8 347.02u 0) td=0.5u
rq1 q1s q1 1k
vq3 q3s 0 pwl( 0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0
+ 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0
+ 12u 0 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8
+ 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0
+ 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8
+ 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0
+ 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8
+ 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0
+ 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8
+ 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0
+ 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8
+ 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 61u 1.8 61.02u 0 71u 0
+ 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8
+ 76.02u 0 77u 0 77.02u 1.8 78u 1.8 78.02u 0 79u 0 79.02u 1.8 82u 1.8 82.02u 0 83u 0
+ 83.02u 1.8 86u 1.8 86.02u 0 87u 0 87.02u 1.8 89u 1.8 89.02u 0 97u 0 97.02u 1.8 98u 1.8
+ 98.02u 0 99u 0 99.02u 1.8 100u 1.8 100.02u 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 103u 0
+ 103.02u 1.8 104u 1.8 104.02u 0 105u 0 105.02u 1.8 108u 1.8 108.02u 0 109u 0 109.02u 1.8
+ 111u 1.8 111.02u 0 112u 0 112.02u 1.8 115u 1.8 115.02u 0 123u 0 123.02u 1.8 124u 1.8
+ 124.02u 0 125u 0 125.02u 1.8 126u 1.8 126.02u 0 127u 0 127.02u 1.8 128u 1.8 128.02u 0
+ 129u 0 129.02u 1.8 130u 1.8 130.02u 0 131u 0 131.02u 1.8 134u 1.8 134.02u 0 135u 0
+ 135.02u 1.8 139u 1.8 139.02u 0 149u 0 149.02u 1.8 150u 1.8 150.02u 0 151u 0 151.02u 1.8
+ 152u 1.8 152.02u 0 153u 0 153.02u 1.8 154u 1.8 154.02u 0 155u 0 155.02u 1.8 156u 1.8
+ 156.02u 0 157u 0 157.02u 1.8 159u 1.8 159.02u 0 160u 0 160.02u 1.8 165u 1.8 165.02u 0
+ 166u 0 166.02u 1.8 167u 1.8 167.02u 0 175u 0 175.02u 1.8 176u 1.8 176.02u 0 177u 0
+ 177.02u 1.8 178u 1.8 178.02u 0 179u 0 179.02u 1.8 180u 1.8 180.02u 0 181u 0 181.02u 1.8
+ 182u 1.8 182.02u 0 183u 0 183.02u 1.8 184u 1.8 184.02u 0 185u 0 185.02u 1.8 191u 1.8
+ 191.02u 0 192u 0 192.02u 1.8 193u 1.8 193.02u 0 201u 0 201.02u 1.8 202u 1.8 202.02u 0
+ 203u 0 203.02u 1.8 204u 1.8 204.02u 0 205u 0 205.02u 1.8 206u 1.8 206.02u 0 207u 0
+ 207.02u 1.8 208u 1.8 208.02u 0 209u 0 209.02u 1.8 212u 1.8 212.02u 0 214u 0 214.02u 1.8
+ 217u 1.8 217.02u 0 218u 0 218.02u 1.8 219u 1.8 219.02u 0 227u 0 227.02u 1.8 228u 1.8
+ 228.02u 0 229u 0 229.02u 1.8 230u 1.8 230.02u 0 231u 0 231.02u 1.8 232u 1.8 232.02u 0
+ 233u 0 233.02u 1.8 234u 1.8 234.02u 0 235u 0 235.02u 1.8 245u 1.8 245.02u 0 253u 0
+ 253.02u 1.8 254u 1.8 254.02u 0 255u 0 255.02u 1.8 256u 1.8 256.02u 0 257u 0 257.02u 1.8
+ 258u 1.8 258.02u 0 259u 0 259.02u 1.8 260u 1.8 260.02u 0 279u 0 279.02u 1.8 280u 1.8
+ 280.02u 0 281u 0 281.02u 1.8 282u 1.8 282.02u 0 283u 0 283.02u 1.8 284u 1.8 284.02u 0
+ 285u 0 285.02u 1.8 286u 1.8 286.02u 0 287u 0 287.02u 1.8 290u 1.8 290.02u 0 291u 0
+ 291.02u 1.8 295u 1.8 295.02u 0 296u 0 296.02u 1.8 297u 1.8 297.02u 0 299u 0 299.02u 1.8
+ 300u 1.8 300.02u 0 301u 0 301.02u 1.8 305u 1.8 305.02u 0 307u 0 307.02u 1.8 308u 1.8
+ 308.02u 0 309u 0 309.02u 1.8 311u 1.8 311.02u 0 312u 0 312.02u 1.8 314u 1.8 314.02u 0
+ 316u 0 316.02u 1.8 317u 1.8 317.02u 0 321u 0 321.02u 1.8 322u 1.8 322.02u 0 323u 0
+ 323.02u 1.8 324u 1.8 324.02u 0 326u 0 326.02u 1.8 328u 1.8 328.02u 0 329u 0 329.02u 1.8
+ 330u 1.8 330.02u 0 332u 0 332.02u 1.8 334u 1.8 334.02u 0 335u 0 335.02u 1.8 336u 1.8
+ 336.02u 0 338u 0 338.02u 1.8 339u 1.8 339.02u 0 340u 0 340.02u 1.8 342u 1.8 342.02u 0
+ 343u 0 343.02u 1.8 347u 1.8 347.02u 0) td=1.5u
rq3 q3s q3 1k
vq5 q5s 0 pwl( 0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0
+ 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0
+ 12u 0 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8
+ 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0
+ 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8
+ 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0
+ 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8
+ 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0
+ 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8
+ 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0
+ 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8
+ 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 61u 1.8 61.02u 0 71u 0
+ 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8
+ 76.02u 0 77u 0 77.02u 1.8 78u 1.8 78.02u 0 79u 0 79.02u 1.8 82u 1.8 82.02u 0 83u 0
+ 83.02u 1.8 86u 1.8 86.02u 0 87u 0 87.02u 1.8 89u 1.8 89.02u 0 97u 0 97.02u 1.8 98u 1.8
+ 98.02u 0 99u 0 99.02u 1.8 100u 1.8 100.02u 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 103u 0
+ 103.02u 1.8 104u 1.8 104.02u 0 105u 0 105.02u 1.8 108u 1.8 108.02u 0 109u 0 109.02u 1.8
+ 111u 1.8 111.02u 0 112u 0 112.02u 1.8 115u 1.8 115.02u 0 123u 0 123.02u 1.8 124u 1.8
+ 124.02u 0 125u 0 125.02u 1.8 126u 1.8 126.02u 0 127u 0 127.02u 1.8 128u 1.8 128.02u 0
+ 129u 0 129.02u 1.8 130u 1.8 130.02u 0 131u 0 131.02u 1.8 134u 1.8 134.02u 0 135u 0
+ 135.02u 1.8 139u 1.8 139.02u 0 149u 0 149.02u 1.8 150u 1.8 150.02u 0 151u 0 151.02u 1.8
+ 152u 1.8 152.02u 0 153u 0 153.02u 1.8 154u 1.8 154.02u 0 155u 0 155.02u 1.8 156u 1.8
+ 156.02u 0 157u 0 157.02u 1.8 159u 1.8 159.02u 0 160u 0 160.02u 1.8 165u 1.8 165.02u 0
+ 166u 0 166.02u 1.8 167u 1.8 167.02u 0 175u 0 175.02u 1.8 176u 1.8 176.02u 0 177u 0
+ 177.02u 1.8 178u 1.8 178.02u 0 179u 0 179.02u 1.8 180u 1.8 180.02u 0 181u 0 181.02u 1.8
+ 182u 1.8 182.02u 0 183u 0 183.02u 1.8 184u 1.8 184.02u 0 185u 0 185.02u 1.8 191u 1.8
+ 191.02u 0 192u 0 192.02u 1.8 193u 1.8 193.02u 0 201u 0 201.02u 1.8 202u 1.8 202.02u 0
+ 203u 0 203.02u 1.8 204u 1.8 204.02u 0 205u 0 205.02u 1.8 206u 1.8 206.02u 0 207u 0
+ 207.02u 1.8 208u 1.8 208.02u 0 209u 0 209.02u 1.8 212u 1.8 212.02u 0 214u 0 214.02u 1.8
+ 217u 1.8 217.02u 0 218u 0 218.02u 1.8 219u 1.8 219.02u 0 227u 0 227.02u 1.8 228u 1.8
+ 228.02u 0 229u 0 229.02u 1.8 230u 1.8 230.02u 0 231u 0 231.02u 1.8 232u 1.8 232.02u 0
+ 233u 0 233.02u 1.8 234u 1.8 234.02u 0 235u 0 235.02u 1.8 245u 1.8 245.02u 0 253u 0
+ 253.02u 1.8 254u 1.8 254.02u 0 255u 0 255.02u 1.8 256u 1.8 256.02u 0 257u 0 257.02u 1.8
+ 258u 1.8 258.02u 0 259u 0 259.02u 1.8 260u 1.8 260.02u 0 279u 0 279.02u 1.8 280u 1.8
+ 280.02u 0 281u 0 281.02u 1.8 282u 1.8 282.02u 0 283u 0 283.02u 1.8 284u 1.8 284.02u 0
+ 285u 0 285.02u 1.8 286u 1.8 286.02u 0 287u 0 287.02u 1.8 290u 1.8 290.02u 0 291u 0
+ 291.02u 1.8 295u 1.8 295.02u 0 296u 0 296.02u 1.8 297u 1.8 297.02u 0 299u 0 299.02u 1.8
+ 300u 1.8 300.02u 0 301u 0 301.02u 1.8 305u 1.8 305.02u 0 307u 0 307.02u 1.8 308u 1.8
+ 308.02u 0 309u 0 309.02u 1.8 311u 1.8 311.02u 0 312u 0 312.02u 1.8 314u 1.8 314.02u 0
+ 316u 0 316.02u 1.8 317u 1.8 317.02u 0 321u 0 321.02u 1.8 322u 1.8 322.02u 0 323u 0
+ 323.02u 1.8 324u 1.8 324.02u 0 326u 0 326.02u 1.8 328u 1.8 328.02u 0 329u 0 329.02u 1.8
+ 330u 1.8 330.02u 0 332u 0 332.02u 1.8 334u 1.8 334.02u 0 335u 0 335.02u 1.8 336u 1.8
+ 336.02u 0 338u 0 338.02u 1.8 339u 1.8 339.02u 0 340u 0 340.02u 1.8 342u 1.8 342.02u 0
+ 343u 0 343.02u 1.8 347u 1.8 347.02u 0) td=2.5u
rq5 q5s q5 1k
vq7 q7s 0 pwl( 0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0
+ 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0
+ 12u 0 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8
+ 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0
+ 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8
+ 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0
+ 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8
+ 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0
+ 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8
+ 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0
+ 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8
+ 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 61u 1.8 61.02u 0 71u 0
+ 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8
+ 76.02u 0 77u 0 77.02u 1.8 78u 1.8 78.02u 0 79u 0 79.02u 1.8 82u 1.8 82.02u 0 83u 0
+ 83.02u 1.8 86u 1.8 86.02u 0 87u 0 87.02u 1.8 89u 1.8 89.02u 0 97u 0 97.02u 1.8 98u 1.8
+ 98.02u 0 99u 0 99.02u 1.8 100u 1.8 100.02u 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 103u 0
+ 103.02u 1.8 104u 1.8 104.02u 0 105u 0 105.02u 1.8 108u 1.8 108.02u 0 109u 0 109.02u 1.8
+ 111u 1.8 111.02u 0 112u 0 112.02u 1.8 115u 1.8 115.02u 0 123u 0 123.02u 1.8 124u 1.8
+ 124.02u 0 125u 0 125.02u 1.8 126u 1.8 126.02u 0 127u 0 127.02u 1.8 128u 1.8 128.02u 0
+ 129u 0 129.02u 1.8 130u 1.8 130.02u 0 131u 0 131.02u 1.8 134u 1.8 134.02u 0 135u 0
+ 135.02u 1.8 139u 1.8 139.02u 0 149u 0 149.02u 1.8 150u 1.8 150.02u 0 151u 0 151.02u 1.8
+ 152u 1.8 152.02u 0 153u 0 153.02u 1.8 154u 1.8 154.02u 0 155u 0 155.02u 1.8 156u 1.8
+ 156.02u 0 157u 0 157.02u 1.8 159u 1.8 159.02u 0 160u 0 160.02u 1.8 165u 1.8 165.02u 0
+ 166u 0 166.02u 1.8 167u 1.8 167.02u 0 175u 0 175.02u 1.8 176u 1.8 176.02u 0 177u 0
+ 177.02u 1.8 178u 1.8 178.02u 0 179u 0 179.02u 1.8 180u 1.8 180.02u 0 181u 0 181.02u 1.8
+ 182u 1.8 182.02u 0 183u 0 183.02u 1.8 184u 1.8 184.02u 0 185u 0 185.02u 1.8 191u 1.8
+ 191.02u 0 192u 0 192.02u 1.8 193u 1.8 193.02u 0 201u 0 201.02u 1.8 202u 1.8 202.02u 0
+ 203u 0 203.02u 1.8 204u 1.8 204.02u 0 205u 0 205.02u 1.8 206u 1.8 206.02u 0 207u 0
+ 207.02u 1.8 208u 1.8 208.02u 0 209u 0 209.02u 1.8 212u 1.8 212.02u 0 214u 0 214.02u 1.8
+ 217u 1.8 217.02u 0 218u 0 218.02u 1.8 219u 1.8 219.02u 0 227u 0 227.02u 1.8 228u 1.8
+ 228.02u 0 229u 0 229.02u 1.8 230u 1.8 230.02u 0 231u 0 231.02u 1.8 232u 1.8 232.02u 0
+ 233u 0 233.02u 1.8 234u 1.8 234.02u 0 235u 0 235.02u 1.8 245u 1.8 245.02u 0 253u 0
+ 253.02u 1.8 254u 1.8 254.02u 0 255u 0 255.02u 1.8 256u 1.8 256.02u 0 257u 0 257.02u 1.8
+ 258u 1.8 258.02u 0 259u 0 259.02u 1.8 260u 1.8 260.02u 0 279u 0 279.02u 1.8 280u 1.8
+ 280.02u 0 281u 0 281.02u 1.8 282u 1.8 282.02u 0 283u 0 283.02u 1.8 284u 1.8 284.02u 0
+ 285u 0 285.02u 1.8 286u 1.8 286.02u 0 287u 0 287.02u 1.8 290u 1.8 290.02u 0 291u 0
+ 291.02u 1.8 295u 1.8 295.02u 0 296u 0 296.02u 1.8 297u 1.8 297.02u 0 299u 0 299.02u 1.8
+ 300u 1.8 300.02u 0 301u 0 301.02u 1.8 305u 1.8 305.02u 0 307u 0 307.02u 1.8 308u 1.8
+ 308.02u 0 309u 0 309.02u 1.8 311u 1.8 311.02u 0 312u 0 312.02u 1.8 314u 1.8 314.02u 0
+ 316u 0 316.02u 1.8 317u 1.8 317.02u 0 321u 0 321.02u 1.8 322u 1.8 322.02u 0 323u 0
+ 323.02u 1.8 324u 1.8 324.02u 0 326u 0 326.02u 1.8 328u 1.8 328.02u 0 329u 0 329.02u 1.8
+ 330u 1.8 330.02u 0 332u 0 332.02u 1.8 334u 1.8 334.02u 0 335u 0 335.02u 1.8 336u 1.8
+ 336.02u 0 338u 0 338.02u 1.8 339u 1.8 339.02u 0 340u 0 340.02u 1.8 342u 1.8 342.02u 0
+ 343u 0 343.02u 1.8 347u 1.8 347.02u 0) td=3.5u
rq7 q7s q7 1k
vq9 q9s 0 pwl( 0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0
+ 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0
+ 12u 0 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8
+ 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0
+ 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8
+ 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0
+ 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8
+ 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0
+ 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8
+ 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0
+ 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8
+ 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 61u 1.8 61.02u 0 71u 0
+ 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8
+ 76.02u 0 77u 0 77.02u 1.8 78u 1.8 78.02u 0 79u 0 79.02u 1.8 82u 1.8 82.02u 0 83u 0
+ 83.02u 1.8 86u 1.8 86.02u 0 87u 0 87.02u 1.8 89u 1.8 89.02u 0 97u 0 97.02u 1.8 98u 1.8
+ 98.02u 0 99u 0 99.02u 1.8 100u 1.8 100.02u 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 103u 0
+ 103.02u 1.8 104u 1.8 104.02u 0 105u 0 105.02u 1.8 108u 1.8 108.02u 0 109u 0 109.02u 1.8
+ 111u 1.8 111.02u 0 112u 0 112.02u 1.8 115u 1.8 115.02u 0 123u 0 123.02u 1.8 124u 1.8
+ 124.02u 0 125u 0 125.02u 1.8 126u 1.8 126.02u 0 127u 0 127.02u 1.8 128u 1.8 128.02u 0
+ 129u 0 129.02u 1.8 130u 1.8 130.02u 0 131u 0 131.02u 1.8 134u 1.8 134.02u 0 135u 0
+ 135.02u 1.8 139u 1.8 139.02u 0 149u 0 149.02u 1.8 150u 1.8 150.02u 0 151u 0 151.02u 1.8
+ 152u 1.8 152.02u 0 153u 0 153.02u 1.8 154u 1.8 154.02u 0 155u 0 155.02u 1.8 156u 1.8
+ 156.02u 0 157u 0 157.02u 1.8 159u 1.8 159.02u 0 160u 0 160.02u 1.8 165u 1.8 165.02u 0
+ 166u 0 166.02u 1.8 167u 1.8 167.02u 0 175u 0 175.02u 1.8 176u 1.8 176.02u 0 177u 0
+ 177.02u 1.8 178u 1.8 178.02u 0 179u 0 179.02u 1.8 180u 1.8 180.02u 0 181u 0 181.02u 1.8
+ 182u 1.8 182.02u 0 183u 0 183.02u 1.8 184u 1.8 184.02u 0 185u 0 185.02u 1.8 191u 1.8
+ 191.02u 0 192u 0 192.02u 1.8 193u 1.8 193.02u 0 201u 0 201.02u 1.8 202u 1.8 202.02u 0
+ 203u 0 203.02u 1.8 204u 1.8 204.02u 0 205u 0 205.02u 1.8 206u 1.8 206.02u 0 207u 0
+ 207.02u 1.8 208u 1.8 208.02u 0 209u 0 209.02u 1.8 212u 1.8 212.02u 0 214u 0 214.02u 1.8
+ 217u 1.8 217.02u 0 218u 0 218.02u 1.8 219u 1.8 219.02u 0 227u 0 227.02u 1.8 228u 1.8
+ 228.02u 0 229u 0 229.02u 1.8 230u 1.8 230.02u 0 231u 0 231.02u 1.8 232u 1.8 232.02u 0
+ 233u 0 233.02u 1.8 234u 1.8 234.02u 0 235u 0 235.02u 1.8 245u 1.8 245.02u 0 253u 0
+ 253.02u 1.8 254u 1.8 254.02u 0 255u 0 255.02u 1.8 256u 1.8 256.02u 0 257u 0 257.02u 1.8
+ 258u 1.8 258.02u 0 259u 0 259.02u 1.8 260u 1.8 260.02u 0 279u 0 279.02u 1.8 280u 1.8
+ 280.02u 0 281u 0 281.02u 1.8 282u 1.8 282.02u 0 283u 0 283.02u 1.8 284u 1.8 284.02u 0
+ 285u 0 285.02u 1.8 286u 1.8 286.02u 0 287u 0 287.02u 1.8 290u 1.8 290.02u 0 291u 0
+ 291.02u 1.8 295u 1.8 295.02u 0 296u 0 296.02u 1.8 297u 1.8 297.02u 0 299u 0 299.02u 1.8
+ 300u 1.8 300.02u 0 301u 0 301.02u 1.8 305u 1.8 305.02u 0 307u 0 307.02u 1.8 308u 1.8
+ 308.02u 0 309u 0 309.02u 1.8 311u 1.8 311.02u 0 312u 0 312.02u 1.8 314u 1.8 314.02u 0
+ 316u 0 316.02u 1.8 317u 1.8 317.02u 0 321u 0 321.02u 1.8 322u 1.8 322.02u 0 323u 0
+ 323.02u 1.8 324u 1.8 324.02u 0 326u 0 326.02u 1.8 328u 1.8 328.02u 0 329u 0 329.02u 1.8
+ 330u 1.8 330.02u 0 332u 0 332.02u 1.8 334u 1.8 334.02u 0 335u 0 335.02u 1.8 336u 1.8
+ 336.02u 0 338u 0 338.02u 1.8 339u 1.8 339.02u 0 340u 0 340.02u 1.8 342u 1.8 342.02u 0
+ 343u 0 343.02u 1.8 347u 1.8 347.02u 0) td=4.5u
rq9 q9s q9 1k
vrst rsts 0 pwl( 0u 1.8 1u 1.8 1.02u 0 70u 0 70.02u 1.8 70.5u 1.8 70.52u 0 96u 0 96.02u 1.8
+ 96.5u 1.8 96.52u 0 122u 0 122.02u 1.8 122.5u 1.8 122.52u 0 148u 0 148.02u 1.8 148.5u 1.8
+ 148.52u 0 174u 0 174.02u 1.8 174.5u 1.8 174.52u 0 200u 0 200.02u 1.8 200.5u 1.8 200.52u 0
+ 226u 0 226.02u 1.8 226.5u 1.8 226.52u 0 252u 0 252.02u 1.8 252.5u 1.8 252.52u 0 278u 0
+ 278.02u 1.8 278.5u 1.8 278.52u 0 348u 0 348.02u 1.8)
rrst rsts rst 1k

* bench stand-in for the timer chain, not a circuit: eleven stages of three first-order
* parts, each stage delaying both edges of a pulse longer than a chip by 500 ns and
* cleared within a few ns while wrst is high; w9 and w11 are the ninth and the eleventh
* behind 1 kohm. Smooth steps keep the solver away from a discontinuous source
.func sl(x) {0.5 * (1 + tanh((x - 0.9) / 0.05))}
.subckt part in out wrst
bs 0 s i = 4.1589u * (sl(v(in)) - v(s)) - 1m * v(s) * sl(v(wrst))
cs s 0 1p
bo out 0 v = 0.9 * (1 + tanh((v(s) - 0.5) / 0.02))
.ends
.subckt stage in out wrst
x1 in a wrst part
x2 a b wrst part
x3 b out wrst part
.ends
xs1 launch t1 wrst stage
xs2 t1 t2 wrst stage
xs3 t2 t3 wrst stage
xs4 t3 t4 wrst stage
xs5 t4 t5 wrst stage
xs6 t5 t6 wrst stage
xs7 t6 t7 wrst stage
xs8 t7 t8 wrst stage
xs9 t8 t9 wrst stage
xs10 t9 t10 wrst stage
xs11 t10 t11 wrst stage
rw9 t9 w9 1k
rw11 t11 w11 1k

xdut q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd 0 matcher

* next stages: detector input, first chain cell, the chain's eleven rst inputs, the pin
xte1 te vl 0 loadinv
xte2 te vl 0 loadinv
xla launch vl 0 loadinv
xwr1 wrst vl 0 loadinv
xwr2 wrst vl 0 loadinv
xwr3 wrst vl 0 loadinv
xwr4 wrst vl 0 loadinv
xwr5 wrst vl 0 loadinv
xwr6 wrst vl 0 loadinv
xwr7 wrst vl 0 loadinv
xwr8 wrst vl 0 loadinv
xwr9 wrst vl 0 loadinv
xwr10 wrst vl 0 loadinv
xwr11 wrst vl 0 loadinv
cwake wake 0 50f

.control
set num_threads=1
foreach run 1 2
  if $run = 1
    echo "settings: gear, reltol 1e-3, pivrel 1e-2, no bypass, tmax 10n"
    tran 1n 349u 0 10n
  else
    option reltol=1e-4
    echo "settings: gear, reltol 1e-4, pivrel 1e-2, no bypass, tmax 2.5n"
    tran 1n 349u 0 2.5n
  end
  rusage traniter tranpoints
  meas tran c0 max v(launch) from=2u to=70u
  if (c0 > 0.9) = 0
    echo "pass  preamble  launch max 0"
  else
    echo "FAIL  preamble  launch max 0"
  end
  meas tran c1 find v(wake) at=69.5u
  if (c1 > 0.9) = 0
    echo "pass  preamble  wake at 0"
  else
    echo "FAIL  preamble  wake at 0"
  end
  meas tran c2 find v(wake) at=95.5u
  if (c2 > 0.9) = 0
    echo "pass  11101 11011  wake at 0"
  else
    echo "FAIL  11101 11011  wake at 0"
  end
  meas tran c3 find v(wake) at=121.5u
  if (c3 > 0.9) = 0
    echo "pass  11101 10111  wake at 0"
  else
    echo "FAIL  11101 10111  wake at 0"
  end
  meas tran c4 find v(wake) at=147.5u
  if (c4 > 0.9) = 0
    echo "pass  11101 11100  wake at 0"
  else
    echo "FAIL  11101 11100  wake at 0"
  end
  meas tran c5 find v(wake) at=173.5u
  if (c5 > 0.9) = 0
    echo "pass  11011 11101  wake at 0"
  else
    echo "FAIL  11011 11101  wake at 0"
  end
  meas tran c6 find v(wake) at=199.5u
  if (c6 > 0.9) = 0
    echo "pass  10111 11101  wake at 0"
  else
    echo "FAIL  10111 11101  wake at 0"
  end
  meas tran c7 find v(wake) at=225.5u
  if (c7 > 0.9) = 0
    echo "pass  11100 11101  wake at 0"
  else
    echo "FAIL  11100 11101  wake at 0"
  end
  meas tran c8 find v(wake) at=251.5u
  if (c8 > 0.9) = 0
    echo "pass  11111 11111  wake at 0"
  else
    echo "FAIL  11111 11111  wake at 0"
  end
  meas tran c9 find v(wake) at=277.5u
  if (c9 > 0.9) = 0
    echo "pass  00000 00000  wake at 0"
  else
    echo "FAIL  00000 00000  wake at 0"
  end
  meas tran c10 find v(wake) at=303.5u
  if (c10 > 0.9) = 1
    echo "pass  11101 11101  wake at 1"
  else
    echo "FAIL  11101 11101  wake at 1"
  end
  meas tran c11 min v(wake) from=297.5u to=347u
  if (c11 > 0.9) = 1
    echo "pass  held through 50 us of data  wake min 1"
  else
    echo "FAIL  held through 50 us of data  wake min 1"
  end
  meas tran c12 find v(wake) at=348.5u
  if (c12 > 0.9) = 0
    echo "pass  cleared by rst  wake at 0"
  else
    echo "FAIL  cleared by rst  wake at 0"
  end
  meas tran q_pre integ i(vdd) from=2u to=67.5u
  let e_edge_pj = -1.8 * q_pre / 60 * 1e12
  meas tran i_rest avg i(vdd) from=68u to=69.5u
  let i_rest_na = -i_rest * 1e9
  print e_edge_pj i_rest_na
end
.endc
.end
