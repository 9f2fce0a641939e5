* model detector bench: the read detector's trip against supply

* The output latches with every bitline high but BL15, which a DC sweep takes from ground
* up to the supply: RD15 falls where BL15 passes the read detector's trip. The latches are
* held in reset and closed. The runner writes one sweep a supply (detector.ctl).

vddp vddp 0 1.2
vhigh high 0 1.2
vinit init 0 1.2
vbl bl15 0 0
vlow low 0 0

xoutlatch qi0 qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ good0 good1 good2 good3 good4 good5 good6 good7 good8 good9 good10 good11 good12 good13 good14 good15
+ bad0 bad1 bad2 bad3 bad4 bad5 bad6 bad7 bad8 bad9 bad10 bad11 bad12 bad13 bad14 bad15
+ high high high high high high high high high high high high high high high bl15
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low low low init vddp 0 outlatch

.option reltol=1e-4
.save v(bl15) v(rd15)

.control
set wr_singlescale
set wr_vecnames
.include detector.ctl
rusage time totiter
.endc
