import os, shutil
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"):
        print(k, v)
shutil.copy(os.environ["SIGNOFF_HEADER"], "/tmp/work_ring/header.sp")
shutil.copy(os.environ["SIGNOFF_NETLIST"], "/tmp/work_ring/netlist.sp")
raise SystemExit(1)
