import os, sys
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF") or k.startswith("SPICE"):
        print(k, v, file=sys.stderr)
print(open(os.environ["SIGNOFF_HEADER"]).read(), file=sys.stderr)
sys.exit(1)
