"""Layout generators and the array layout rule."""
