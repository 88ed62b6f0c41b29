kind         pfd
drive        x1
reset_stages 2
