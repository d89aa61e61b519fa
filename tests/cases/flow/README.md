# Flow report cases

The files slow.rpt and fast.rpt are the corner reports (timing_slow.rpt and
timing_fast.rpt) written by `bash logic/flow.sh`, cut after their first
path. The files route.json and finish.json are the flow's metrics of
detailed routing and of the final report from the same run. Every other
file here is written by hand to give a known answer or a garbled report.
