* bare lvt over svt pair, corner {corner}
.include {corner_file}
.param vdrain={vdrain}

vdrain d 0 {{vdrain}}
{pairs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
wrdata {outdir}/{name}_dc.txt {dcvectors}
set temp=0
ac dec 5 0.01 1e6
wrdata {outdir}/{name}_ac.txt {acvectors}
.endc
.end
