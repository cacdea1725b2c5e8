"""Link model"""
