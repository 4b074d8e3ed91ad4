# CISNA distortion model
