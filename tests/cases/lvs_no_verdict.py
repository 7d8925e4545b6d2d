# Stand-in for the kit's LVS script that writes a report without a verdict

import pathlib
import sys

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
layout = pathlib.Path(options["layout"])
report = pathlib.Path(options["run_dir"]) / (layout.name.split(".")[0] + ".log")
report.write_text("Starting SG13G2 LVS runset\nLVS Total Run time 0.1 seconds\n")
print(f"lvs_no_verdict: wrote {report} without a verdict")
