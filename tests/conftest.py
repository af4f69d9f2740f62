import os

os.environ["PDK"] = "ihp-sg13g2"
