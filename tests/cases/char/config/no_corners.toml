kind = "cells"

[[cell]]
name = "requal_buf_2"
